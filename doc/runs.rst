Run records
===========

Every figure here comes from schematic transistors (leaf netlists with one
0.15 fF wire load on every local net) or from the behavioural blocks in
model/, as stated. Nothing is extracted from a layout yet.

Closing the loop block by block
-------------------------------

The loop was first closed with every analog block behavioural and the filter
co-simulated, then the blocks were moved to transistors one step at a time.
Each row is ``model/loop.tcl`` with the named blocks on transistors, run through
``signoff sim`` at tt. The phase error starts about 30 ps behind the lock point
(the figure is measured against the settled value), and lock is the first
cycle from which the error stays within 2 TDC steps (5.5 ps) for the rest of a
40-cycle run.

.. list-table::
   :header-rows: 1

   * - Blocks on transistors
     - Initial error (ps)
     - Settled code
     - Lock (ns)
     - CPU (min)
   * - none (behavioural loop)
     - 35.4
     - 41.0
     - 22.5
     - 1.0
   * - dco
     - 31.1
     - 42.1
     - 17.5
     - 5.3
   * - dco, divider
     - 35.1
     - 40.9
     - 15.0
     - 14.2
   * - dco, divider, clkmux, outbuf
     - 34.4
     - 41.0
     - 15.0
     - 18.2

The behavioural runs with the ideal TDC take a 0.5 ps maximum step, because
that TDC times edges through XSPICE bridges, which err by up to one step.

Block benches
-------------

Wall time of each bench in ``signoff run signoff/kadra.toml``, one ngspice
thread a run, with the benches of all three corners sharing 8 cores. The
figures themselves are in the README's table.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (min)
     - ss (min)
     - ff (min)
   * - dco
     - 6
     - 9
     - 5
   * - tdc
     - 20
     - 23
     - 24
   * - divider
     - 6
     - 5
     - 5
   * - clkmux
     - 2
     - 2
     - 2

Whole loop on transistors
-------------------------

Every block on transistors (1,753 devices in kadra_analog), the filter
co-simulated in Icarus, at tt with a 2 ps maximum step.

* First run (``signoff sim``, bench loop, tt, an earlier version of the bench):
  the DLL control was preset on a node that does not exist, so it started at
  0 V, and the bias started from zero. The loop locked in 55 ns, settled at
  code 41.9 with a lag of 152 ps, and drew 0.617 mW in lock. 52,468 time
  points in 37.5 CPU minutes, an average step of about 2 ps. Its initial error
  was -8 ps from the settled point, not the 30 ps the row asks for.
* ``signoff run signoff/kadra.toml``, bench loop, tt: the control preset on the
  right node and REF started eight cycles before the filter. The bias and its
  mirrors had not settled when the filter started, the code did not follow the
  phase until about cycle 25, and the loop then settled at 114 to 116 ps and
  code 42. The phase stayed within 2 steps for the last 14 of 48 cycles, so no
  lock time was printed. The main run took about 46 minutes of wall time.

The run time of the whole loop is over the 30 minutes a corner after which the
specification lets two shorter runs stand in for it at ss and ff; those runs
are not built yet.
