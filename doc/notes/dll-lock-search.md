# DLL lock search needed too many evaluations

A secant search on the pump's net charge needed more than eight one-cycle evaluations from either rail, because the line delay varies hyperbolically with the control voltage. The search now works on a speed error (1/D - 1/(D - Q/I)), which has the same zero and is close to linear, and nine evaluations reach the lock point from either rail.
