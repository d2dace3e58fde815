# Kildo datasheet

Kildo is a 1.2 V low-dropout regulator for an always-on domain in SKY130,
built on the 1.8 V devices. It needs no output capacitor: you can load it with
0 to 100 pF and 100 uA to 10 mA from a 1.6 to 1.95 V rail, and it draws about
3.6 uA of ground current. A booster adds current to the error amplifier's tail
only while VOUT moves, so a 100 uA to 10 mA step in 100 ns dips VOUT by 278 mV
at worst, where the same regulator without the booster dips by 428 mV.

The figures below are from `signoff run signoff/kildo.toml` at commit
a083134, as `.ci/run` ran it on a clean clone (SIGNOFF PASS). Every one
simulates the control core as Magic extracts it from the drawn layout (marked
"extracted"), with the pass device and the divider as schematic with estimated
wiring; the model rows are marked "model". The minimum and maximum are over
the five sign-off corners and the typical is tt. Where a row is held with
mismatch, its limits are mean minus or plus 3 sigma of 30 fixed-seed samples.

## Block diagram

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

The error amplifier (kildo_ea) is a current-mirror OTA with an
nfet_01v8_lvt pair. It drives the gate of a 640 um pfet_01v8 pass device
(kildo_pass), compensated by a 7.7 pF Miller capacitor with a 2.5 kOhm zero
resistor from VOUT to the gate. The divider (kildo_div) halves VOUT onto FB
and carries its own compensation capacitors. The booster (kildo_boost)
high-passes VOUT with a 0.6 us filter onto an NMOS and a PMOS device, each
resting just below threshold, and folds their current into the amplifier's
tail: up to about 25 uA when VOUT rises and 40 uA when it falls.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VIN | supply | 1.6 to 1.95 V | input rail |
| VSS | ground | 0 V | |
| VOUT | output | 1.2 V, 100 uA to 10 mA, 0 to 100 pF | regulated output |
| VREF | input | 0.6 V | reference, seen by a MOS gate and 1.5 pF |
| IBIAS | input | 200 nA into the pin | bias current, sunk to VSS by an NMOS diode at about 0.58 V |
| EN | input | VIN-domain CMOS | high enables; low turns the pass device and every branch off |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VIN | 1.6 | 1.8 | 1.95 | V |
| Junction temperature | 0 | 27 | 70 | C |
| Load current | 0.1 | | 10 | mA |
| Load capacitance | 0 | | 100 | pF |
| VREF | | 0.6 | | V |
| VREF source resistance | | 100 | | kOhm |
| IBIAS | | 200 | | nA |
| EN high | | VIN | | V |
| EN low | | 0 | | V |

Every figure was taken with the sources of `benches/pins.spice`: VREF from an
ideal 0.6 V source through 100 kOhm with 1 pF at the pin, and IBIAS from a
200 nA source with 100 MOhm across it and 1 pF at the pin. You must keep VREF
within those impedances, because the input pair's gate charge kicks the pin
when the tail moves (23.4 mV at ff_hot on the load step), and the 1.5 pF
inside the core matches the divider's capacitance on FB only with that source.
Drive EN to VIN or to 0 V, as every bench does; levels between them are not
characterised. Keep IBIAS connected while EN is low, so that the core's diode
clamps the pin instead of the source driving it towards its compliance.

## Electrical characteristics

VIN, load and load capacitance as stated; the other conditions are those of
the Operating conditions table.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VOUT | VIN 1.6 to 1.95 V, 0.1 to 10 mA, mean -/+ 3 sigma | 1.1902 | 1.201 to 1.206 | 1.2184 | V | extracted |
| Dropout (VOUT 2% below its value at VIN 1.8 V) | 10 mA | 99.2 | 119.1 | 144.2 | mV | extracted |
| Ground current | VIN 1.8 V, 100 uA, tt only | | 3.56 | | uA | extracted |
| Undershoot | 100 uA to 10 mA and back, 100 ns edges, 100 pF | 208.6 | 237.4 | 277.8 | mV | extracted |
| Overshoot | same step | 190.6 | 204.4 | 232.0 | mV | extracted |
| Undershoot, mean + 3 sigma | same step, 30 mismatch samples | 218.8 | 247.1 | 287.4 | mV | extracted |
| Overshoot, mean + 3 sigma | same step, 30 mismatch samples | 214.5 | 228.2 | 259.5 | mV | extracted |
| Settling error 5 us after each edge | same step | 0.05 | 0.11 | 0.24 | % | extracted |
| Undershoot into 0 pF | same step, no load capacitor | 182.4 | 206.3 | 239.3 | mV | extracted |
| Overshoot into 0 pF | same step, no load capacitor | 269.6 | 298.8 | 334.8 | mV | extracted |
| Phase margin | 100 uA and 10 mA, 0 and 100 pF | 81.6 | 82.6 | 86.8 | deg | extracted |
| Phase margin, tail at a booster's cap | 100 uA and 10 mA, 100 pF | 39.1 | 45.7 | 125.2 | deg | extracted |
| PSRR | 10 kHz, 10 mA | 19.9 | 21.5 | 23.2 | dB | extracted |
| Line step | VIN 1.6 to 1.95 V and back, 100 ns edges, 100 uA and 10 mA | 324.0 | 352.1 | 352.3 | mV | extracted |
| Start-up error from 50 us | 10 us VIN ramp to 1.8 V, 100 uA and 10 mA | | 6e-6 | 4e-5 | % | extracted |
| Enable error from 50 us after EN rises | 100 uA and 10 mA | | 6e-6 | 5e-5 | % | extracted |
| Enable overshoot | 100 uA and 10 mA | 21.6 | 44.5 | 66.1 | mV | extracted |
| Baseline undershoot (no booster) | the load step above | 351.5 | 381.2 | 427.8 | mV | extracted |
| Baseline overshoot (no booster) | the load step above | 334.7 | 365.5 | 398.7 | mV | extracted |
| Booster tail 20 ns into a fall | 150 mV VSNS fall in 20 ns, booster bench | 9.2 | 13.4 | 17.8 | uA | extracted |
| Booster tail for a small rise | 30 mV VSNS rise, booster bench | 0.59 | 0.69 | 0.81 | uA | extracted |
| Booster tail for a small fall | 30 mV VSNS fall, booster bench | 0.63 | 0.96 | 1.56 | uA | extracted |
| Rise booster's cap | 250 mV VSNS rise, booster bench | 23.8 | 25.2 | 25.6 | uA | extracted |
| Dip booster's cap | 250 mV VSNS fall, booster bench | 30.3 | 35.4 | 39.7 | uA | extracted |

The ground current is held at tt only, where the specification sets it. The
phase margin with the tail forced to each booster's cap is a margin of the
project's own (at least 30 deg); it is the margin in the middle of a load
step, while the booster holds the tail up.

## Untrimmed accuracy

VOUT is not trimmed. Mismatch of 30 fixed-seed samples gives a spread of
3 sigma = 9.9 mV at the low end of the line and load range and 9.8 mV at the
high end, at tt. The divider halves VOUT, so this is about 4.9 mV of offset
referred to the amplifier's input. With process, supply, temperature and load,
VOUT stays within 1.1902 to 1.2184 V (mean minus and plus 3 sigma over the
five corners).

## Figures that are not met

These rows are printed by every sign-off and gate nothing. Each is listed in
`signoff/pending` with its reason.

| Row | Target | Worst | Where |
|---|---|---|---|
| PSRR at 10 kHz, 10 mA | at least 40 dB | 19.9 dB | ss_hot |
| Line step 1.6 to 1.95 V and back | at most 100 mV | 352.3 mV | ss_cold, 10 mA |
| Overshoot into 0 pF | at most 300 mV | 334.8 mV | ss_hot |
| Booster tail 20 ns into a 150 mV fall | at least 12 uA | 9.2 uA | ss_cold |
| Booster tail for a 30 mV rise | at most 0.8 uA | 0.81 uA | ff_hot |
| Booster tail for a 30 mV fall | at most 0.8 uA | 1.56 uA | ff_hot |
| Undershoot against the design's own target | at most 270 mV | 277.8 mV | ss_hot |

The falling line step is not met by design: the PMOS boost device senses
VIN minus VOUT, so when VIN falls both boosters stay off and VOUT follows VIN
down until the loop catches it. The booster budget rows are the design's own
targets for the booster alone on the booster bench.

## Typical curves

The curves come from `make plots` (the plot decks of `plots/` through
`signoff/plots/kildo_plots.toml` on the extracted core, and the model bench
for the last two), which on a clean clone at commit 6b12d5b drew these files
byte for byte in about seven minutes.

![Load step at tt](plots/loadstep_tt.png)

![Load step at ss_hot](plots/loadstep_ss_hot.png)

The load step, 100 uA to 10 mA and back with 100 ns edges into 100 pF, beside
the baseline (the same regulator with the booster's coupling capacitors taken
out of action), at tt and at the worst corner.

![Loop gain at tt](plots/loop_gain_tt.png)

Loop gain and phase at tt in the four load cases, broken at FB.

![VOUT against VIN](plots/vout_vin_tt.png)

![Dropout](plots/dropout_corners.png)

Dropout is the input-to-output voltage at which VOUT is 2% below its value at
VIN 1.8 V, against load current, at each corner.

![PSRR](plots/psrr_tt.png)

![Start-up](plots/startup_tt.png)

![Enable](plots/enable_tt.png)

Start-up is a 10 us ramp of VIN with VREF and IBIAS following it; enable is EN
rising with VIN settled.

![Model against transistors at tt](plots/model_step_tt.png)

![Model against transistors at ss_hot](plots/model_step_ss_hot.png)

## Behavioural model

`model/kildo_ldo.va` is a Verilog-A model with Kildo's ports, for load-profile
runs far longer than the transistors allow. You compile it with OpenVAF and
load it into ngspice as an OSDI library:

```
openvaf model/kildo_ldo.va -o kildo_ldo.osdi
```

```
.include kildo_ldo_fitted.spice
ndut vin 0 vout vref ibias en kildo_ldo_fitted
.control
pre_osdi kildo_ldo.osdi
...
.endc
```

Its parameters are fitted at each corner by the `model` bench, which
simulates the core's blocks (the amplifier against its input, GATE and a tail
step, the booster against VSNS steps at two TAIL voltages, the pass device
against VSG and VSD, the divider and the pins' capacitances) and writes the
model card `kildo_ldo_fitted.spice` into its run folder,
`build/signoff/kildo.sim.model/spec/model/CORNER/`. Run
`signoff sim signoff/kildo.toml model --corner tt` to make the card for a
corner. The bench then runs the model and the transistors on the same load
step:

| Figure | Min | Typ | Max | Limit |
|---|---|---|---|---|
| Model's undershoot against the transistors' | 10.6% | 12.4% | 14.2% | at most 20% |
| Model's undershoot | 179.7 mV | 207.9 mV | 243.4 mV | at most 300 mV |
| Model's overshoot against the transistors' (stretch) | 2.7% | 7.4% | 9.6% | at most 20% |

The model's undershoot is low by 10.6 to 14.2%. Its dip booster rises a few
nanoseconds ahead of the transistors'; without the booster (the planted fault
boost_bias_off) the model lies within 2.3% at ss_hot and 7.4% at tt (`signoff sim signoff/kildo.toml model --corner ss_hot,tt` on a copy with the fault's patch applied, at a083134) of the transistors.

`make profile` runs 2 ms of a 100 uA sleep load with 15 fixed-seed wake-ups to
10 mA, each 5 to 50 us long with 100 ns edges, into 100 pF, on the model
fitted at tt and at ss_hot. On a clean clone at commit 6b12d5b it printed:

| Corner | VOUT least | VOUT greatest | Time outside 1.2 V +/- 3% | Model run | 50 us step, transistors : model |
|---|---|---|---|---|---|
| tt, VIN 1.8 V, 27 C | 1.0024 V | 1.3905 V | 12.34 us | 8.2 s | 6.2 s : 0.09 s, 70 times |
| ss_hot, VIN 1.6 V, 70 C | 0.9672 V | 1.4253 V | 17.31 us | 7.5 s | 4.7 s : 0.07 s, 63 times |

VOUT leaves the 3% band on every wake-up and every return to sleep, for about
1 us each; no row of the specification bounds that. The ratio is from one run
of each deck on one thread, so it varies with the machine's load.

## Integration

The netlists need the kit's continuous models. Your deck loads them with

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
```

(or `ss`, `ff`). The binned library under `libs.tech/ngspice` refuses the
core's device sizes ("could not find a valid modelname"). Instantiate the
regulator as `blocks/kildo_ldo.spice` does, with the three leaf cells
kildo_core, kildo_pass and kildo_div.

| Cell | Area | Source |
|---|---|---|
| kildo_core | 22,706 um2 | LVS run of `signoff run signoff/kildo_core.toml` at commit a083134 |
| kildo_pass | about 900 um2 | estimated: 64 fingers of 10 um at a 0.86 um pitch (about 550 um2) and a guard ring |
| kildo_div | about 3,100 um2 | estimated: twenty 0.35 by 99.4 um res_high_po strips at 0.83 um pitch (about 1,740 um2) and the two MIM capacitors with their margins |
| total | about 26,700 um2 | |

The pass device and the divider are not drawn yet; their wiring is estimated
in their schematics.
