* Step limit after an edge
* Breakpoints every 1 ns for the span from td (500 ns unless given) hold the
* solver to a 1 ns step there, where a dip or an overshoot forms. The rest of
* the run steps at the deck's own print step, and the source drives only its
* own resistor.
.subckt edge_clock ref td=0 span=500n
vclock clock ref PULSE(0 1m {td} 1n 1n 1n 4n {floor(span / 4n + 0.5)})
rclock clock ref 1meg
.ends edge_clock
