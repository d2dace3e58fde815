# Short stress: drawn hold switches of 4/0.15 um

The drawn design at commit e5fdece, with every MOS device of the regulator in
the stress list, run with `signoff sim signoff/kildo.toml enable startup short
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` on the extracted core.

| Corner | stress_v | Worst device | stress_over_ns | stress_longest_ns | short_over_us |
|---|---|---|---|---|---|
| tt | 2.184 V | XREPBIASN, drain to source | 2088 | 2088 | 1.99 |
| ss_cold | 2.136 V | XPULLUP, drain to source | 17 | 342 | 2.03 |
| ss_hot | 2.048 V | XPULLUP, drain to source | 11 | 71 | 2.85 |
| ff_cold | 2.343 V | XREPBIASN, drain to source | 1879 | 1879 | 1.83 |
| ff_hot | 2.314 V | XREPBIASN, drain to source | 2168 | 2168 | 1.59 |

XCN pulls GN to -0.66 V within the short's 1 ns edge, and GN drags the
one-way node REPN below VSS through XRN. Only XREPBIASN's 100 nA lifts REPN,
so it stays below VSS until the 18 nA short detector has fired, about 2 us
later. At ss and tt, Cc carries GATE 0.2 to 0.45 V below VSS for 5 to 20 ns.
