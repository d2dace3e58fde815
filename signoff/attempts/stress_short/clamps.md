# Short stress: clamps on REPN, GP and GATE, and a fast short detector

The drawn design at commit 048a1c6, run with `signoff sim signoff/kildo.toml
enable startup short --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on the
extracted core. NMOS clamps from VIN with their gates on NB hold REPN and GP
once they fall a threshold below NB. XDETSHORT, a pfet gated by VSNS, lifts
DET as VSNS falls, so the hold ties GN to VSS 43 ns into the short at ff_cold
and 65 ns at tt. In the core, a clamp on NB holds GATE, fed only while VOUT is
a threshold below VIN.

| Corner | stress_v | Worst device | stress_over_ns | stress_longest_ns | short_over_us |
|---|---|---|---|---|---|
| tt | 1.979 V | XCLAMPGP, drain to source | 0.12 | 0.87 | 0.16 |
| ss_cold | 1.980 V | XCLAMPGP, drain to source | 0.12 | 0.12 | 0.23 |
| ss_hot | 1.885 V | XCLAMPGP, drain to source | 0 | 0 | 0.25 |
| ff_cold | 2.111 V | XHOLDGP, gate to drain | 7.0 | 36 | 0.13 |
| ff_hot | 2.099 V | XHOLDGP, gate to drain | 4.4 | 25 | 0.12 |

What remains is the nanosecond part. The release's 1 ns, 1.2 V step through
the 1 pF filter capacitors lifts GP and BP 0.16 V over VIN against the
4/0.15 um hold switches, VSNS's rise lifts DET 33 mV over VIN for 34 ns at
ff_cold, the start of the short pulls GP below VSS faster than a clamp can
answer, and ENB in kildo_protect is kicked 16 mV below VSS for 0.15 ns.
