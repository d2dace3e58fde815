# Kildo datasheet

Kildo is a 1.2 V low-dropout regulator for an always-on domain in SKY130,
built on the 1.8 V devices. It needs no output capacitor: you can load it with
0 to 100 pF and 100 uA to 10 mA from a 1.6 to 1.95 V rail, and it draws about
3.72 uA of ground current. A booster adds current to the error amplifier's tail
only while VOUT moves, so a 100 uA to 10 mA step in 100 ns dips VOUT by 282.0 mV
at worst, where the same regulator without the booster dips by 430 mV.
A current limit holds a short on VOUT to at most 36.2 mA, and the output is
discharged while EN is low.

The figures below are from `signoff run signoff/kildo.toml` at commit
445e500, as `.ci/run` ran it on a clean clone (SIGNOFF OPEN, with only the
short's device stress open). Every one simulates the control core as Magic
extracts it from the drawn layout (marked "extracted"), with the pass device,
kildo_protect and the divider as schematic with estimated wiring; the model
rows are marked "model". The minimum and maximum are over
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
| VOUT | VIN 1.6 to 1.95 V, 0.1 to 10 mA, mean -/+ 3 sigma | 1.1858 | | 1.2196 | V | extracted |
| Dropout (VOUT 2% below its value at VIN 1.8 V) | 10 mA | 101.4 | 119.1 | 144.2 | mV | extracted |
| Ground current | VIN 1.8 V, 100 uA, tt only | | 3.72 | | uA | extracted |
| Undershoot | 100 uA to 10 mA and back, 100 ns edges, 100 pF | 211.9 | 241.1 | 282.0 | mV | extracted |
| Overshoot | same step | 190.9 | 204.7 | 232.2 | mV | extracted |
| Undershoot, mean + 3 sigma | same step, 30 mismatch samples | 222.9 | 251.3 | 291.9 | mV | extracted |
| Overshoot, mean + 3 sigma | same step, 30 mismatch samples | 216.5 | 230.2 | 261.6 | mV | extracted |
| Settling error 5 us after each edge | same step | 0.054 | 0.116 | 0.245 | % | extracted |
| Undershoot into 0 pF | same step, no load capacitor | 185.5 | 209.9 | 243.6 | mV | extracted |
| Overshoot into 0 pF | same step, no load capacitor | 270.5 | 299.8 | 335.5 | mV | extracted |
| Phase margin | 100 uA and 10 mA, 0 and 100 pF | 81.6 | 82.5 to 85.5 | 86.7 | deg | extracted |
| Phase margin, tail at a booster's cap | 100 uA and 10 mA, 100 pF | 39.0 | 45.5 to 118.8 | 125.1 | deg | extracted |
| PSRR | 10 kHz, 10 mA | 19.9 | 21.5 | 22.6 | dB | extracted |
| Line step | VIN 1.6 to 1.95 V and back, 100 ns edges, 100 uA and 10 mA | 325.2 | 326.1 to 353.1 | 353.4 | mV | extracted |
| Start-up error from 50 us | 10 us VIN ramp to 1.8 V, 100 uA and 10 mA | 2e-5 | 4e-5 to 6e-5 | 2e-4 | % | extracted |
| Enable error from 50 us after EN rises | 100 uA and 10 mA | 1e-4 | 2e-3 to 3e-3 | 0.0126 | % | extracted |
| Enable overshoot | 100 uA and 10 mA | 0.013 | 0.028 to 0.150 | 0.389 | mV | extracted |
| Baseline undershoot (no booster) | the load step above | 352.7 | 383.0 | 430.2 | mV | extracted |
| Baseline overshoot (no booster) | the load step above | 337.1 | 368.5 | 405.5 | mV | extracted |
| Booster tail 20 ns into a fall | 150 mV VSNS fall in 20 ns, booster bench | 7.87 | 12.2 | 16.2 | uA | extracted |
| Booster tail for a small rise | 30 mV VSNS rise, booster bench | 0.593 | 0.689 | 0.809 | uA | extracted |
| Booster tail for a small fall | 30 mV VSNS fall, booster bench | 0.617 | 0.929 | 1.25 | uA | extracted |
| Rise booster's cap | 250 mV VSNS rise, booster bench | 23.9 | 25.3 | 25.7 | uA | extracted |
| Dip booster's cap | 250 mV VSNS fall, booster bench | 25.8 | 30.4 | 34.4 | uA | extracted |

The ground current is held at tt only, where the specification sets it. The
phase margin with the tail forced to each booster's cap is a margin of the
project's own (at least 30 deg); it is the margin in the middle of a load
step, while the booster holds the tail up. The load-step figures hold from
50 us after EN rises or the VIN ramp starts. Until then the booster can still
be held, as after a short, and a load step dips as the baseline does, by up to
430 mV. No sign-off bench steps the load in that window; the 50 us is from a
run of the whole regulator outside the sign-off, with the step 20, 40 and 50 us
after EN rises or the ramp starts.

## Untrimmed accuracy

VOUT is not trimmed. Mismatch of 30 fixed-seed samples gives a spread of
3 sigma = 12.7 mV at the low end of the line and load range and 12.6 mV at the
high end, at tt. The divider halves VOUT, so this is about 6.3 mV of offset
referred to the amplifier's input. With process, supply, temperature and load,
VOUT stays within 1.1858 to 1.2196 V (mean minus and plus 3 sigma over the
five corners).

## Opposite corners of transistors and passives

The sign-off corners pair slow transistors with high-resistance poly and high
MIM capacitance, and fast transistors with low. The opposite pairings stress
the current limit most: fast transistors with high-resistance poly bring it
nearest the rated load, and slow transistors with low-resistance poly at
VIN 1.6 V pass the most current in a short. `signoff run
signoff/kildo_passives.toml` holds those rows there, with 30 fixed-seed
mismatch samples, on the same netlists as the table above (commit 445e500).

| Parameter | Conditions | ff, res and cap high, 0 C | Same, 70 C | Limit | Unit |
|---|---|---|---|---|---|
| VOUT, mean - 3 sigma | VIN 1.6 to 1.95 V, 0.1 to 10 mA | 1.1869 | 1.1876 | at least 1.164 | V |
| VOUT, mean + 3 sigma | same | 1.2168 | 1.2184 | at most 1.236 | V |
| Dropout, mean + 3 sigma | 10 mA | 113.4 | 104.5 | at most 300 | mV |
| Current limit, mean - 3 sigma | DC load sweep | 20.5 | 18.7 | at least 15 | mA |

At ss with res and cap low, 70 C and VIN 1.6 V, the short-circuit current at
DC is 47.7 mA at mean plus 3 sigma, against the same 50 mA as at the sign-off
corners.

## Protection

### Current limit

A sense finger of the pass device's own length, 0.42 um wide and placed
inside the pass array, carries about 1/1500 of the load current. In
kildo_protect a PMOS cascode gated by FB holds the finger's drain near VOUT,
so the finger keeps its share as the pass device enters triode near dropout,
and passes the current into a 100 um res_high_po (about 47 kOhm at tt) in
series with an 80 um one, which an NMOS gated by VOUT shorts while VOUT is up.
When the sense voltage reaches the trip device's threshold, a PMOS mirror
pulls GATE towards VIN, so the pass current stops rising. The limit draws no
standing current but the sense current, and it leaks nothing into GATE at
10 mA or at the dropout point.

The limit folds back as VOUT falls. In a short FB is at 0 V, the cascode
opens fully and the NMOS lets go of the lower resistor, so the held current is
at or below the current limit (the load at which VOUT is 10% low). At VIN 1.6 V
on the slow corners the finger's headroom runs out before the pass device's,
which puts the limit at 39 to 48 mA there. A resistive overload past the limit
pulls VOUT down further than the limit alone would, and VOUT recovers once the load, taken at 1.2 V, falls below the
held short current.

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| Current limit (VOUT 10% low) | slow load ramp from 10 mA, short bench | 32.5 | 37.6 | 47.9 | mA |
| Current limit, mean - 3 sigma | DC load sweep, 30 mismatch samples | 27.1 | 30.1 | 41.3 | mA |
| Short-circuit current, held | VOUT at 0 V, from 5 us into the short | 26.2 | 29.7 | 36.2 | mA |
| Short-circuit current, mean + 3 sigma | VOUT at 0 V at DC, 30 mismatch samples | 33.1 | 37.1 | 43.9 | mA |
| Peak current when the short is applied | hard short in 1 ns from 10 mA | 101 | 135 | 151 | mA |
| Time above 50 mA | same short | 0.10 | 0.14 | 0.22 | us |
| Return to within 1% after release | 20 us short released | 9.0 | 10.7 | 12.8 | us |
| Booster held after release | same | 21.6 | 24.6 | 26.0 | us |
| Error from 50 us after release | same | | 1e-04 | 6e-04 | % |

The short applies in 1 ns through the Miller capacitor, which drags GATE
down before the limit can act, so the pass current peaks well above the
held value for a short time. An overload on an always-on output lasts until it
is removed, so you should size the supply and the VOUT routing for the higher
of the current limit and the held short current at mean plus 3 sigma, not for
10 mA. That is the limit at the slow corners, 52.9 mA at ss_hot at mean plus
3 sigma in the DC load sweep.

After a short is released, VOUT is back within 1% in the time given above,
but the booster stays held until its delay has run again after VOUT is up.
A load step that arrives in that window meets the regulator without its
booster, whose undershoot is that of the baseline (up to 430 mV).

### Output discharge

While EN is low an NMOS (4/0.5 um) from VOUT to VSS, driven by the inverted
EN, holds the disabled output down against the pass device's leakage. VOUT
stays at most 7.6 mV at every corner, unloaded or into 12 kOhm, the
worst case being ff_hot unloaded. With EN high the
device leaks about 8 pA at ff_hot (a DC run outside the repository).

### Device voltages

The 1.8 V devices are rated to 1.95 V. Every MOS device of the regulator is
checked for its gate-to-source, gate-to-drain and drain-to-source voltage in
the enable, start-up and short benches, and the project's rows hold the
greatest of them to 1.96 V, the rating plus 10 mV of solver tolerance.

| Bench | Greatest device voltage | Device and corner | Time above 1.96 V | Row |
|---|---|---|---|---|
| enable | 1.9594 V | xdut.xcore.xbias.xpbfeed drain to source, ff_hot, iload 0 | 0.0 ns (longest of any device 0.0 ns) | stress_enable, met |
| startup | 1.9504 V | xdut.xcore.xboost.xdip drain to source, ff_hot, iload 100u | 0.0 ns (longest of any device 0.0 ns) | stress_startup, met |
| short | 2.0885 V | xdut.xcore.xboost.xholdgp gate to drain, ff_cold | 7.4 ns (longest of any device 35.4 ns) | stress_short, missed, listed |

### Load capacitance

The specification's load-step rows are taken into 100 pF. With less load
capacitance the overshoot grows, because VOUT rises faster than the loop can
follow when the load falls. These figures are the same 100 uA to 10 mA step
with 100 ns edges at the two hot corners, where it is worst
(`signoff sim signoff/kildo.toml loadstep --corner ss_hot,ff_hot --at
cload=0,10p,30p,100p` at commit 6dcc860).

| Load capacitance | Undershoot, ss_hot | Overshoot, ss_hot | Undershoot, ff_hot | Overshoot, ff_hot |
|---|---|---|---|---|
| 0 pF | 242.8 mV | 335.4 mV | 222.7 mV | 332.0 mV |
| 10 pF | 251.6 mV | 292.6 mV | 231.2 mV | 287.5 mV |
| 30 pF | 261.6 mV | 265.8 mV | 240.7 mV | 262.4 mV |
| 100 pF | 281.0 mV | 232.6 mV | 258.7 mV | 230.9 mV |

Below about 10 pF the overshoot exceeds 300 mV. Keep at least 10 pF on VOUT
if your domain cannot take that.

The Verilog-A model has no current limit and no output discharge yet, so a
fault run on the model does not show either.

## Figures that are not met

The stretch rows and the design's own targets below are printed by every
sign-off and gate nothing. The device stress in a short is a binding row of the
project's own that is missed after four recorded attempts (Protection, Device
voltages). Each is listed in `signoff/pending` with its reason.

| Row | Target | Worst | Where |
|---|---|---|---|
| PSRR at 10 kHz, 10 mA | at least 40 dB | 19.9 dB | ss_hot |
| Line step 1.6 to 1.95 V and back | at most 100 mV | 353.4 mV | ss_cold, 10 mA |
| Overshoot into 0 pF | at most 300 mV | 335.5 mV | ss_hot |
| Booster tail 20 ns into a 150 mV fall | at least 12 uA | 7.9 uA | ss_cold |
| Booster tail for a 30 mV rise | at most 0.8 uA | 0.81 uA | ff_hot |
| Booster tail for a 30 mV fall | at most 0.8 uA | 1.25 uA | ff_hot |
| Undershoot against the design's own target | at most 270 mV | 282.0 mV | ss_hot |
| Greatest device voltage in a short (binding row, open) | at most 1.96 V | 2.0885 V | ff_cold |

The falling line step is not met by design: the PMOS boost device senses
VIN minus VOUT, so when VIN falls both boosters stay off and VOUT follows VIN
down until the loop catches it. The booster budget rows are the design's own
targets for the booster alone on the booster bench.

## Typical curves

The curves come from `make plots` (the plot decks of `plots/` through
`signoff/plots/kildo_plots.toml` on the extracted core, and the model bench
for the last two), which drew these files on a clean clone at commit 445e500.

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
| Model's undershoot against the transistors' | 10.7% | 12.9% | 14.3% | at most 20% |
| Model's undershoot | 181.9 mV | 210.1 mV | 250.3 mV | at most 300 mV |
| Model's overshoot against the transistors' (stretch) | 1.7% | 7.4% | 9.6% | at most 20% |

The model's undershoot is low by 10.7 to 14.3%. Its dip booster rises a few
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
regulator as `blocks/kildo_ldo.spice` does, with the four leaf cells
kildo_core, kildo_pass, kildo_protect and kildo_div.

| Cell | Area | Source |
|---|---|---|
| kildo_core | 29,090 um2 | LVS run of `signoff run signoff/kildo_core.toml` at commit 445e500 |
| kildo_pass | about 900 um2 | estimated: 64 fingers of 10 um at a 0.86 um pitch (about 550 um2) and a guard ring |
| kildo_div | about 3,100 um2 | estimated: twenty 0.35 by 99.4 um res_high_po strips at 0.83 um pitch (about 1,740 um2) and the two MIM capacitors with their margins |
| kildo_protect | about 3,700 um2 | estimated: the 2.4 mm XRSLOW string folded at 0.83 um pitch (about 2,100 um2), the sense, fold, trip and shunt resistors, the 12 by 12 um XSLOWCAP and the devices, with guard rings |
| total | about 36,800 um2 | |

The pass device, kildo_protect and the divider are not drawn yet; their
wiring is estimated in their schematics.
