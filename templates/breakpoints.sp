* Breakpoint train on a node of its own, which the cell never sees
vtrain breakpoints 0 pwl(0 0 1 0)
rtrain breakpoints 0 1k
