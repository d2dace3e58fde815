* Step limit after an edge
* Breakpoints every 1 ns for the 500 ns from td hold the solver to a 1 ns step
* there, where a dip or an overshoot forms; the rest of the run steps at the
* deck's own print step. The source drives only its own resistor.
.subckt edge_clock ref td=0
vclock clock ref PULSE(0 1m {td} 1n 1n 1n 4n 125)
rclock clock ref 1meg
.ends edge_clock
