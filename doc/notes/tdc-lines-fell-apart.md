# Lines X and Y fell 0.4 ps apart

Only the DIV input latch saw the backup set, and its input changed 20 ps before the reset, so the two lines did not start their falling edges together and the DLL settled with an offset. The backup set now reaches both input latches; the REF latch is always already set by then, so it changes nothing there but the timing of the two falling edges.
