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
kildo_protect. A sense finger in the pass array drives a resistor to VSS, and
past the trip a PMOS mirror pulls GATE towards VIN. In the short bench
(`signoff sim` at 2715f5e) VOUT falls 10% at a load of 22.3 to 24.2 mA, and a
short on VOUT draws 33.4 to 42.6 mA over the corners. With EN low, an NMOS
holds VOUT below 8 mV.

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

These are the figures of `signoff run signoff/kildo.toml` at commit a083134,
as `.ci/run` ran it on a clean clone.
Every row simulates the drawn control core as Magic extracts it (its devices
and 1,255 fF of wiring capacitance, no wire resistance), with the pass device
and the divider as schematic with their estimated wiring; signoff's own table
calls that "on the schematic" because those two are not drawn. Each figure is
the worst over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot); the
VOUT rows and the two mismatch rows are mean minus or plus three sigma of 30
fixed-seed mismatch samples. The model rows compare the Verilog-A model,
fitted at each corner, with the transistors on the same load step. The verdict
is SIGNOFF PASS.

| Row | Limit | Worst | Where | Core | Status |
|---|---|---|---|---|---|
| VOUT, least over VIN and load | at least 1.164 V | 1.1902 V | ss_cold | extracted | met |
| VOUT, greatest over VIN and load | at most 1.236 V | 1.2184 V | ff_hot | extracted | met |
| Dropout at 10 mA | at most 300 mV | 144 mV | ss_cold | extracted | met |
| Ground current, VIN 1.8 V, 100 uA | at most 6 uA | 3.56 uA | tt | extracted | met |
| Undershoot, 100 uA to 10 mA and back, 100 pF | at most 300 mV | 277.8 mV | ss_hot | extracted | met |
| Overshoot, same step | at most 300 mV | 232.0 mV | ss_hot | extracted | met |
| Settling, 5 us after each edge | at most 1% | 0.24% | ss_hot | extracted | met |
| Phase margin, 100 uA and 10 mA, 0 and 100 pF | at least 45 deg | 81.6 deg | ff_cold, 100 uA, 100 pF | extracted | met |
| Start-up, error from 50 us | at most 1% | 4e-5 % | ff_hot, 10 mA | extracted | met |
| Model undershoot against the transistors | at most 20% | 14.2% | ff_hot | extracted and model | met |
| Phase margin with the tail forced to each booster's cap (project row) | at least 30 deg | 39.1 deg | ff_hot, 100 uA | extracted | met |
| Undershoot, mean + 3 sigma of 30 samples (project row) | at most 300 mV | 287.4 mV | ss_hot | extracted | met |
| Overshoot, mean + 3 sigma of 30 samples (project row) | at most 300 mV | 259.5 mV | ss_hot | extracted | met |
| Error from 50 us after EN rises (project row) | at most 1% | 5e-5 % | ss_hot, 10 mA | extracted | met |
| Overshoot after EN rises (project row) | at most 300 mV | 66.1 mV | ff_hot, 100 uA | extracted | met |
| Model's undershoot on the load step (project row) | at most 300 mV | 243.4 mV | ss_hot | model | met |
| Model's overshoot against the transistors (stretch) | at most 20% | 9.6% | ff_cold | extracted and model | met |
| PSRR at 10 kHz, 10 mA (stretch) | at least 40 dB | 19.9 dB | ss_hot | extracted | missed |
| Line step 1.6 to 1.95 V and back (stretch) | at most 100 mV | 352 mV | ss_cold, 10 mA | extracted | missed |
| Undershoot into 0 pF (stretch) | at most 300 mV | 239.3 mV | ss_hot | extracted | met |
| Overshoot into 0 pF (stretch) | at most 300 mV | 334.8 mV | ss_hot | extracted | missed |

The booster bench drives the core's VSNS input directly. Its budget rows
(stretch) give 9.2 uA of tail 20 ns into a 150 mV fall at ss_cold (at least
12 uA, missed), a dip cap of 30.3 to 39.7 uA (at least 20 uA, met), a rise cap
of 23.8 to 25.6 uA, and 0.81 uA and 1.56 uA of tail for a 30 mV rise and fall
at ff_hot (at most 0.8 uA, both missed). The undershoot misses the design's own
target of 270 mV at ss_hot; the design notes (Drawn core) keep the attempts. On the same load step the baseline, which is the
same netlist with the boost coupling capacitors taken out of action, reaches
427.8 mV of undershoot, 398.7 mV of overshoot and 3.92% of settling error at
worst. The whole table is written to `build/signoff/kildo/spec/table.md` by
every run, and `signoff/pending` lists what is open.

`signoff run signoff/kildo_core.toml` at commit cc08409, with the booster
drawn to its current schematic, is SIGNOFF PASS: no DRC violation in Magic's or
KLayout's deck, an LVS match of 80 devices and 10 ports, and the booster's row
boost_dip at 16.6 uA at worst (ss_hot) on the extraction (at least 12 uA).

## Layout

![kildo_core as drawn](doc/kildo_core_layout.png)

The control core as `layout/kildo_core.tcl` draws it from the kit's device
generators: from left to right the bias, the error amplifier with its
common-centroid input pair, the booster with its filter resistors under the
MIM capacitors, and the Miller array of nine MIM units beside the REF
capacitor. The booster's hold logic and its MOS capacitors form a column on
the booster's left, and the hold switches sit next to the devices whose nodes
they hold. The core's area is 24,831 um2 (kildo_core.area_um2 of the run above).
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
is missing, and takes about seven minutes, and `make profile`, which fits the
model at tt and ss_hot and runs 2 ms of load profile on it in about three
minutes. The datasheet records the output of both.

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
| signoff/ | the two configurations, the locked limits copies, the crossings and plots configurations and the pending list |
| tests/ | known-answer tests of the measurement files and of the model's fit; cases/ holds their inputs; faults/ the planted faults |
| model/ | the Verilog-A model, its characterisation bench (decks and Tcl fit) and the load-profile script |
| plots/ | the datasheet plot decks, their gnuplot scripts and the Tcl driver behind `make plots` |
| doc/ | the datasheet with its plots (plots/), the design notes, the design review and the layout plot |
