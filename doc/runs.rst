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

WHOLE_LOOP_RECORD
