# Kildo

Kildo is a capacitor-less 1.2 V low-dropout regulator for an always-on domain,
built on the SKY130 1.8 V devices. It runs from a 1.6 to 1.95 V rail and
delivers 100 uA to 10 mA into 0 to 100 pF on about 3 uA of ground current.

A current-mirror OTA with an nfet_01v8_lvt pair drives the gate of a
pfet_01v8 pass device, compensated by a Miller capacitor from VOUT to the
gate. A booster high-passes VOUT onto an NMOS and a PMOS boost device, each
resting just below threshold, and adds their current to the OTA's tail only
while VOUT moves, so the gate slews fast while the standing bias stays low.
In the booster bench of `signoff run signoff/kildo.toml` at commit a083134 the
tail rests at 0.47 to 0.59 uA over the corners and reaches 9 to 18 uA 20 ns
into a 150 mV fall of VOUT.

A current limit and an output discharge sit beside the pass device in
kildo_protect. A sense finger in the pass array drives a resistor to VSS
through a cascode that holds the finger's drain near VOUT, and past the trip a
PMOS mirror pulls GATE towards VIN. The limit folds back as VOUT falls. In the
run below VOUT falls 10% at a load of 32.5 to 47.9 mA, and a short on VOUT
draws 26.2 to 36.2 mA over the corners (43.9 mA at mean plus 3 sigma of
mismatch). With EN low, an NMOS holds VOUT below 8 mV. Clamps and a fast short
detector keep the booster's nodes near the rails when VOUT is shorted, and
every MOS device is checked against its 1.95 V rating on enable, start-up and
a short.

The [datasheet](doc/datasheet.md) gives the electrical characteristics over
the corners, the typical curves, the Verilog-A model and how to integrate the
regulator.

![Load step at ss_hot](doc/plots/loadstep_ss_hot.png)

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

These are the figures of `signoff run signoff/kildo.toml` at commit 445e500,
as `.ci/run` ran it on a clean clone. The verdict is SIGNOFF OPEN, because
stress_short is missed and listed in `signoff/pending` with four recorded
attempts. Every row simulates the drawn control core as Magic extracts it (its
devices and wiring capacitance, no wire resistance), with kildo_pass,
kildo_protect and kildo_div as schematic with their estimated wiring;
signoff's own table calls that "on the schematic" because those three are not
drawn. Each figure is the worst over the five corners (tt, ss_cold, ss_hot,
ff_cold, ff_hot). The VOUT rows and the rows marked as samples are mean minus
or plus three sigma of 30 fixed-seed mismatch samples. The model rows compare
the Verilog-A model, fitted at each corner, with the transistors on the same
load step.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VOUT, least over VIN and load, mean - 3 sigma | at least 1.164 V | 1.1858 V | ss_cold | met |
| VOUT, greatest over VIN and load, mean + 3 sigma | at most 1.236 V | 1.2196 V | ff_hot | met |
| Dropout at 10 mA | at most 300 mV | 144.2 mV | ss_cold | met |
| Ground current, VIN 1.8 V, 100 uA | at most 6 uA | 3.724 uA | tt | met |
| Undershoot, 100 uA to 10 mA and back, 100 pF | at most 300 mV | 282.0 mV | ss_hot | met |
| Overshoot, same step | at most 300 mV | 232.2 mV | ss_hot | met |
| Settling, 5 us after each edge | at most 1 % | 0.2449 % | ss_hot | met |
| Phase margin, 100 uA and 10 mA, 0 and 100 pF | at least 45 deg | 81.6 deg | ff_cold 100p 100u | met |
| Start-up, error from 50 us | at most 1 % | 2e-4 % | ss_cold 10m | met |
| Model undershoot against the transistors | at most 20 % | 14.3 % | ff_hot | met |
| Phase margin with the tail forced to each booster's cap (project row) | at least 30 deg | 39.0 deg | ff_hot 100p 100u | met |
| Undershoot, mean + 3 sigma of 30 samples (project row) | at most 300 mV | 291.9 mV | ss_hot | met |
| Overshoot, mean + 3 sigma of 30 samples (project row) | at most 300 mV | 261.6 mV | ss_hot | met |
| Error from 50 us after EN rises (project row) | at most 1 % | 0.0126 % | ff_hot 100u | met |
| Overshoot after EN rises (project row) | at most 300 mV | 0.389 mV | ff_hot 100u | met |
| VOUT while EN is low, 0 A and 100 uA (project row) | at most 50 mV | 7.589 mV | ff_hot 0 | met |
| Greatest device voltage, enable, disable and EN pulse (project row) | at most 1.96 V | 1.9594 V | ff_hot 10m | met |
| Greatest device voltage, VIN ramp (project row) | at most 1.96 V | 1.9504 V | ff_hot 100u | met |
| Greatest device voltage, short and its release (project row) | at most 1.96 V | 2.0885 V | ff_cold | missed |
| Load at which VOUT is 10% low, slow ramp (project row) | at least 15 mA | 32.5 mA | ff_hot | met |
| Same at DC, mean - 3 sigma of 30 samples (project row) | at least 15 mA | 27.1 mA | ff_hot | met |
| Current into VOUT held at 0 V, from 5 us (project row) | at most 50 mA | 36.2 mA | ff_cold | met |
| Same at DC, mean + 3 sigma of 30 samples (project row) | at most 50 mA | 43.9 mA | ff_cold | met |
| Error from 50 us after the short is released (project row) | at most 1 % | 6e-4 % | ss_hot | met |
| Model's undershoot on the load step (project row) | at most 300 mV | 250.3 mV | ss_hot | met |
| Model's overshoot against the transistors (stretch) | at most 20 % | 9.57 % | ff_cold | met |
| PSRR at 10 kHz, 10 mA (stretch) | at least 40 dB | 19.9 dB | ss_hot 10m | missed |
| Line step 1.6 to 1.95 V and back (stretch) | at most 100 mV | 353.4 mV | ss_cold 10m | missed |
| Undershoot into 0 pF (stretch) | at most 300 mV | 243.6 mV | ss_hot 0 | met |
| Overshoot into 0 pF (stretch) | at most 300 mV | 335.5 mV | ss_hot 0 | missed |
| Error from 50 us after a 1 us EN-low pulse (stretch) | at most 1 % | 0.01638 % | ff_hot 100u | met |
| Time above 50 mA in a short (stretch) | at most 1 us | 0.224 us | ss_hot | met |
| Peak current in a short (printed) | printed | 150.9 mA | ff_cold | printed |

The booster bench drives the core's VSNS input directly. Its budget rows
(stretch) give 7.9 uA of tail 20 ns into a 150 mV fall at ss_cold (at
least 12 uA, missed), and 0.81 uA and 1.25 uA of tail for a 30 mV rise
and fall at ff_hot (at most 0.8 uA, both missed). The undershoot misses the
design's own target of 270 mV at ss_hot; the design notes (Drawn core) keep
the attempts. On the same load step the baseline, which is the same netlist
with the boost coupling capacitors taken out of action, reaches
430 mV of undershoot at worst. The whole table is written to
`build/signoff/kildo/spec/table.md` by every run, and `signoff/pending` lists
what is open.

`signoff run signoff/kildo_core.toml` at the same commit is SIGNOFF PASS: no
DRC violation in Magic's or KLayout's deck, an LVS match, and the booster's
row boost_dip at 16.4 uA at worst on the extraction (at least 12 uA).

`signoff run signoff/kildo_passives.toml` at the same commit is SIGNOFF PASS.
It runs the corners that pair the transistors with the opposite corner of the
passives, where the current limit comes nearest the rated load or passes the
most in a short, with 30 fixed-seed mismatch samples. With fast transistors and
high-resistance poly VOUT stays within 1.1869 to 1.2184 V, the dropout is at
most 113.4 mV and the limit at least 18.7 mA; with slow transistors and
low-resistance poly at VIN 1.6 V the short draws at most 47.7 mA. `.ci/run`
took 37 min 48 s on this 8-core machine.

## Layout

![kildo_core as drawn](doc/kildo_core_layout.png)

The control core as `layout/kildo_core.tcl` draws it from the kit's device
generators: from left to right the bias, the error amplifier with its
common-centroid input pair, the booster with its filter resistors under the
MIM capacitors, and the Miller array of nine MIM units beside the REF
capacitor. The booster's hold logic and its MOS capacitors form a column on
the booster's left, and the hold switches sit next to the devices whose nodes
they hold. The short clamps sit at the booster's right end, and the GATE clamp
and the start-up pull-down below the REF capacitor. The core's area is 29,090 um2 (kildo_core.area_um2 of the run above).
`make layout` writes `build/gds/kildo_core.gds`; `make plot` renders the plot
with KLayout's Python module.

## Use

You need ngspice, Tcl, make, Magic, Netgen, KLayout, the SKY130 PDK under
`$PDK_ROOT` and the sign-off command `signoff`, which the project uses as its
sign-off and does not carry. Only a run whose last line is SIGNOFF PASS is
signed off.

```
make sim     # load step at tt, Kildo and the baseline side by side
make test    # known-answer tests of the measurements, the layout, then signoff run on each configuration
make plot    # the layout plot, with $PYTHON_EXE's KLayout module
make plots   # the datasheet's typical curves in doc/plots, with gnuplot
make profile # the chip's load profiles on the Verilog-A model at tt and ss_hot
```

`make test` fails on SIGNOFF FAIL or ERROR and prints `signoff/pending` last.
`.ci/run` installs what is missing and calls `make test`. `make crossings`
runs each short bench once at the four crossings of the specification's
ranges in `signoff/crossings/kildo_crossings.toml`; it is not part of CI.
Nor are `make plots`, which simulates the plot decks of `plots/` through
`signoff/plots/kildo_plots.toml` on the extracted core, installs gnuplot if it
is missing, and took about 23 minutes at 445e500 beside `make crossings`, and
`make profile`, which fits the model at tt and ss_hot and runs 2 ms of load
profile on it in about three minutes. The datasheet records the output of both.

The netlists need the kit's continuous models. A deck of your own loads them
with

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
```

(or `ss`, `ff`). The binned library under `libs.tech/ngspice` refuses the
core's device sizes ("could not find a valid modelname").

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one subcircuit a file |
| layout/ | the Magic script of the control core, one procedure a block, and the plot script |
| benches/ | the decks, their measurement files, the two fixtures and the step-limit source |
| signoff/ | the three configurations, the locked limits copies, the crossings and plots configurations and the pending list |
| tests/ | known-answer tests of the measurement files and of the model's fit; cases/ holds their inputs; faults/ the planted faults |
| model/ | the Verilog-A model, its characterisation bench (decks and Tcl fit) and the load-profile script |
| plots/ | the datasheet plot decks, their gnuplot scripts and the Tcl driver behind `make plots` |
| doc/ | the datasheet with its plots (plots/), the design notes, the design review and the layout plot |
