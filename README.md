# Kildo

Kildo is a capacitor-less 1.2 V low-dropout regulator for an always-on domain,
built on the SKY130 1.8 V devices. It runs from a 1.6 to 1.95 V rail and
delivers 100 uA to 10 mA into 0 to 100 pF on about 3 uA of ground current.

A current-mirror OTA with an nfet_01v8_lvt pair drives the gate of a
pfet_01v8 pass device, compensated by a Miller capacitor from VOUT to the
gate. Its tail runs on 0.44 uA at rest. A booster high-passes VOUT onto an
NMOS and a PMOS boost device, each resting just below threshold, and adds
their current to the OTA's tail only while VOUT moves. The tail then reaches
about 20 uA within tens of nanoseconds of a load step, so the gate slews fast
while the standing bias stays low.

```
                  +----------------------- kildo_core -----------------------+
 IBIAS, EN -----> | kildo_bias -- NB, PB --> kildo_ea, kildo_boost           |
 VREF ----------> | REF --+                                                  |
             +--> | FB ---+- kildo_ea --+--------------------------- GATE -> | --> kildo_pass --> VOUT --> load
             |    |          TAIL <-----+---- kildo_boost <------------ VSNS | <-- VOUT         (VIN to VOUT)
             |    |                     +--- Cc + Rz ------------------ VOUT | <-- VOUT
             |    +----------------------------------------------------------+
             +---------------- FB <-- kildo_div <-- VOUT
```

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | input rail |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V, 100 uA to 10 mA, 0 to 100 pF | regulated output |
| VREF | input | 0.6 V | reference, seen by a MOS gate and 1.5 pF |
| IBIAS | input | 200 nA into the pin | bias current, sunk to VSS by an NMOS diode |
| EN | input | VIN-domain CMOS | high enables; low turns the pass device and every branch off |

## Results

These are the schematic's figures with estimated wire loads, from
`signoff run signoff/kildo.toml` at commit 830ac94. Each is the worst over the
five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot); the VOUT rows are mean
minus or plus three sigma of 30 mismatch samples. The verdict of that run is
SIGNOFF OPEN: the model row has no bench yet, and the core is not drawn yet, so
no figure comes from an extracted layout.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VOUT, least over VIN and load | at least 1.164 V | 1.1885 V | ss_cold | met |
| VOUT, greatest over VIN and load | at most 1.236 V | 1.2194 V | ff_hot | met |
| Dropout at 10 mA | at most 300 mV | 144 mV | ss_cold | met |
| Ground current, VIN 1.8 V, 100 uA | at most 6 uA | 3.08 uA | tt | met |
| Undershoot, 100 uA to 10 mA and back, 100 pF | at most 300 mV | 285 mV | ss_hot | met |
| Overshoot, same step | at most 300 mV | 265 mV | ff_hot | met |
| Settling, 5 us after each edge | at most 1% | 0.34% | ss_hot | met |
| Phase margin, 100 uA and 10 mA, 0 and 100 pF | at least 45 deg | 82.7 deg | ff_cold, 100 uA, 100 pF | met |
| Start-up, error from 50 us | at most 1% | 4e-5 % | ss_cold, 100 uA | met |
| Model undershoot against the transistors | at most 20% | | | not built |
| Phase margin with the tail forced to each booster's cap (project row) | at least 30 deg | 47.2 deg | ff_hot, 100 uA | met |
| PSRR at 10 kHz, 10 mA (stretch) | at least 40 dB | 19.9 dB | ss_hot | missed |
| Line step 1.6 to 1.95 V and back (stretch) | at most 100 mV | 352 mV | ss_hot, 10 mA | missed |

On the same load step the baseline, which is the same netlist with the boost
coupling capacitors taken out of action, reaches 428 mV of undershoot,
401 mV of overshoot and 3.97% of settling error at worst. The whole table, with
the booster's tail currents, is written to `build/signoff/kildo/spec/table.md`
by every run, and `signoff/pending` lists what is open.

## Use

You need ngspice, Tcl, make, the SKY130 PDK under `$PDK_ROOT` and the sign-off
command `signoff`, which the project uses as its sign-off and does not carry.
Only a run whose last line is SIGNOFF PASS is signed off.

```
make sim     # load step at tt, Kildo and the baseline side by side
make test    # known-answer tests of the measurements, then signoff run on each configuration
```

`make test` fails on SIGNOFF FAIL or ERROR and prints `signoff/pending` last.
`.ci/run` installs what is missing and calls `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one subcircuit a file |
| benches/ | the decks, their measurement files and the two fixtures |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | known-answer tests of the measurement files; cases/ holds their inputs |
| doc/ | design notes and the design review |
