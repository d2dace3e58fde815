# Kildo design notes

Each entry is a failure met while the first cut was designed, with its cause
and the fix now in the netlist. The figures of the block sections come from
ngspice runs of each block's own short bench at the corner named; those benches
were kept outside the repository, so their figures cannot be rerun from it.
The figures of the whole regulator come from `signoff sim signoff/kildo.toml
loadstep --corner tt` and the forced-tail stability cases, at the commit named.

## Bias and error amplifier

**Mirror copies ran low.** A 1 um wide, 4 um long copy of the NB diode carried
91 nA at tt and 84 nA at ss_cold instead of 100 nA, because the models' current
per micron changes with width. The PB feed now keeps the diode's own 2 um
width and takes an 11 um length, which gives 97 to 99 nA at tt, ss_cold and
ff_hot. The 4 um tail device carries 0.44 uA rather than 0.40 uA.

**The tail had no headroom with the boosted tail.** Pairs up to W/L = 80 at
20 um2 left the tail node only 0.08 to 0.10 V above VSS at ss_cold with 20 uA
sunk, because the lvt threshold is high at ss and 0 C and rises at short L.
The pair is now 160/0.5 um, which leaves 0.114 V, at the cost of about
0.25 pF on FB and REF.

**The PMOS loads starved the pair.** With 2/2 um loads the pair's drains fell
to 0.25 V at 20 uA of tail, because pfet_01v8 needs 1.55 V of source-gate
voltage at 10 uA. The loads are now 16/1.5 um.

**Gain and the mirror pole pulled against each other.** 2 um PMOS loads put
the mirror pole at 20 to 29 MHz; 1 um loads cost the gain (46 dB). The NMOS
pull-down, whose Early voltage was about 12 V at 8/4 um, set the output
resistance. PMOS at L = 1.5 um and the NMOS mirror at 4/4 um give 48.7 dB at
tt and a 44 MHz pole with the tail boosted.

## Booster

**The PMOS device responded too weakly to a dip.** Its subthreshold slope at
ss_hot (n about 1.9) multiplied the current only ten times for 150 mV, so the
first cut peaked at 1.8 uA. The n-well of the dip device is now driven through
its own filter from VSNS as well, and the fold gain is about 10.

**The fold node charged too slowly.** With a current source taking the rest
current, the fold node sat at 0.03 V and needed about 60 ns to reach the sink's
threshold. A 610 kOhm resistor now takes the rest current and holds the node
near 0.27 V.

**A wide limiter disturbed PB.** A 40/4 um dip limiter kicked PB through its
gate-drain capacitance and the dip current sagged by 40%. Both limiters are
now short devices with small gates.

**The booster drew too much at rest.** A 200 nA dip replica took the booster
to 0.83 uA from VIN. A 1 um replica feed brings it to 0.73 uA at tt.

## Pass device and divider

**One feedforward capacitor could not compensate the divider.** The MIM
capacitance moves by -12% and +13% over the corners while the pair's gate
capacitance does not, so no single value across the upper string kept the
divider flat within 0.5 dB and never under-compensated. A 1.0 pF shunt from FB
to VSS and a 1.3 pF feedforward capacitor make the ratio mostly MIM to MIM.

**A pass device sized at ss_hot was weak at ss_cold.** 500 um carried only
8.4 mA at the dropout point at ss_cold, where the slow device is weaker at this
gate drive. It is now 640 um at minimum length, with at most 0.81 pF of gate
capacitance.

## Whole regulator

**Overshoot at tt was 310 mV.** With a 4 pF Miller capacitor and the rise
booster capped at 8 uA the gate could not follow the falling load edge
(commit 4ff4b39). Doubling the rise cap
to about 22 uA brought the overshoot to 255 mV, but the phase margin with the
tail forced to 24 uA at 100 uA and 100 pF fell to 16 degrees. The Miller
capacitor is now 7.7 pF with 3.5 kOhm in series, whose zero near 6 MHz holds
55 degrees in that case at tt; the overshoot is 227 mV and the undershoot
245 mV (commit 830ac94).

**The reference pin kicked by 34 mV.** When the boosted tail pulls the tail
node down, the pair's gate capacitance drags REF (1 pF at the pin) further than
FB (2.3 pF of divider capacitors), which reads as a false error. A 1.5 pF
capacitor on REF inside the core balances the two and halves the kick
(16 mV at tt, commit 830ac94).

## Margin and mismatch

These figures come from `signoff sim signoff/kildo.toml loadstep` and
`booster` at the corner named, on the schematic with the estimated wire loads,
with `--samples 10` where a sigma is given. Each attempt is the design of the
commit that first holds this section (3762fff) with only the changes
listed; the last is that design itself.

**The load step read the dip 3 mV low.** With a 10 ns print step the solver
stepped over most of the 35 ns dip. A 1 ns maximum step in the loadstep,
linestep, booster and enable benches takes the ss_hot undershoot from
284.8 mV to 287.5 mV, at six times the run time (25 s at ss_hot).
On the drawn core a whole run at 1 ns takes 53 s at ss_hot, too long for 150
mismatch samples in CI, so the loadstep, linestep and enable benches now hold
the step to 1 ns only for the 500 ns after each edge, where the dip and the
overshoot form, by a source that sets a breakpoint every 1 ns there, and let
it grow to 10 ns elsewhere. The ss_hot deck of e07b86d gives 268.795 mV of
undershoot and 231.944 mV of overshoot so, the same with 1 ns over the whole
run, and 268.909 mV and 231.973 mV with 0.2 ns over the whole run, in 12 s,
53 s and 240 s on one thread (ngspice run directly on the deck in its folder with
`set ngbehavior=hsa`, the compatibility mode that signoff's run logs report).

**Wire loads cost 8 mV of undershoot.** Until the core was drawn its fast
nodes carried estimated capacitance (GATE 15 fF, TAIL 30 fF, the Miller bottom plates
130 fF, the pair's drains 20 fF each, the fold and mirror nodes 10 to 15 fF).
With them and the 1 ns step the first cut gave 295.3 mV of undershoot at
ss_hot and 273.5 mV of overshoot at ff_hot. Ten mismatch samples at ff_hot
gave an overshoot of 268.7 mV mean and 16.7 mV sigma, so mean plus 3 sigma
was 319 mV.

**The overshoot spread came from the rise path's small devices.** A 10 mV
offset in series with one gate at a time, at ff_hot, moved the overshoot by
+16 mV (XMIRRORP), -15 mV (XFOLDP), +13 mV (XREPN), -12 mV (XRISE), +9 mV
(XFOLD) and -10 mV (XSINK). The input pair moved it by 0.3 mV per mV of
offset, which its 80 um2 devices make negligible. Each of the first six was
under 3 um2.

The three attempts on onset and matching:

| Attempt | Change | Undershoot, ss_hot | Overshoot, ff_hot, mean / sigma / mean + 3 sigma | Result |
|---|---|---|---|---|
| first cut | | 295.3 mV | 268.7 / 16.7 / 319 mV | |
| 1 | XREPN and XRISE 5/1, the rise mirror 6/1, XFOLD 1.2/1 with XSINK 12/1 | 304.4 mV | 295.9 / 9.0 / 323 mV | sigma halved, but the larger gates slowed both boosters |
| 2 | as 1, with XRISE three replica units wide (0.3 uA of rest) | 289.5 mV | 220.5 / 5.9 / 238 mV | the extra rest current on the shared fold node doubled the resting tail at ss_hot (0.99 uA) and the quiet peaks reached 1.5 uA |
| 3 | as 2, with a fold node, resistor, diode and sink of the rise booster's own; XLIMITP 5.5 um; Rz 2.5 kOhm; XREST 700 um | 284.5 mV | 242.8 / 11.0 / 276 mV | kept |

The shared fold node was the main cause of the slow onset. At the start of
every rise the dip device's rest current left the node, and at the start of
every dip the rise rest current did, so each booster first had to recharge
it. With separate fold nodes each side keeps its own rest point. The dip
side still reaches only 2 to 3 uA 20 ns into a 150 mV fall at ss_hot. A
2.5 kOhm Rz instead of 3.6 kOhm lets Cc carry the gate sooner (5 mV less
undershoot) and costs about 20 mV of overshoot, which the new rise path can
spare. A wider XLIMITP was held back in these attempts, because trials with
the 3.6 kOhm Rz had shown the phase margin with the tail forced to the dip cap
falling fast as the cap rose; those trials' figures were not kept, and with
2.5 kOhm it holds over the five corners but not at every crossing (attempt 4,
under Drawn core).

On the schematic the undershoot stayed above the 270 mV target at ss_hot
(284.5 mV, and 289.6 mV mean plus 3 sigma with ten samples) after three
attempts; every other corner was within it. Two more attempts on the drawn
core follow under Drawn core.

## Drawn core

These figures come from `signoff run signoff/kildo.toml`,
`signoff run signoff/kildo_core.toml` and `make crossings` at commit ccdc769,
on the extracted core with the pass device and divider as schematic, unless
another run is named.

**The drawn rise booster was a quarter weaker than its schematic.** The first
extraction, with attempt 3's sizes, gave 261.9 mV of overshoot at ss_hot where
the schematic gave 234.5 mV, and with 30 mismatch samples mean plus 3 sigma was
301.6 mV, over the 300 mV limit. That run was of e07b86d's layout script with
two XLIMITP fingers and six XLIMITN units, a tree that was not committed. The
models' current per micron changes with width: at tt with 0.3 V on the gate a
12 um nfet_01v8_lvt carries 13.3 times a 1.2 um one, but twenty 0.6 um fingers
carry exactly ten times two of them. The schematic's single wide devices gave
the rise fold mirror a third more gain than the drawn fingers have. Eight
XLIMITN units instead of six raise the rise cap to 23.8 to 25.6 uA and bring
the overshoot at ss_hot to 232.0 mV; its sigma over 30 samples falls from 12.6
to 8.7 mV as well.

**Attempt 4, a third XLIMITP finger, broke pm_boost at a crossing.** With eight
XLIMITN units the undershoot at ss_hot was 277.8 mV. A third 2.75 um finger on
XLIMITP (8.25 um, commit e07b86d) took it to 268.8 mV, within the 270 mV
target at every corner, and kept pm_boost at 37.8 deg over the five corners
with 62 uA forced. But it raised the dip cap to 63.8 uA at x_ff_cold_highrc
(ff, 0 C, VIN 1.95 V, high R and C), and there the phase margin at 10 mA with
the tail forced falls off a cliff: 94, 49, 26 and 16 deg with 40, 48, 56 and
62 uA forced (`signoff sim signoff/crossings/kildo_crossings.toml stability
--corner x_ff_cold_highrc` at e07b86d, `dip_cap` edited in the bench). Narrower
fingers did not give both: in e07b86d's extracted netlist, its XLIMITP lines edited and
run by ngspice in signoff's decks, XLIMITP at 7.2, 6.2 and 5.5 um gave 271.1,
273.5 and 277.8 mV of undershoot at ss_hot and dip caps of 58.1, 52.7 and
41.4 uA at that crossing. XLIMITP is back at two fingers (5.5 um, ccdc769),
where the crossing's cap of 41.4 uA keeps pm_boost above 37 deg at every
corner and crossing.

| Attempt | Change | Undershoot, worst | Overshoot, worst | Mean + 3 sigma, 30 samples, under / over | Result |
|---|---|---|---|---|---|
| 3, drawn | attempt 3's sizes, extracted | 277.8 mV, ss_hot | 261.9 mV, ss_hot | 286.4 / 301.6 mV, ss_hot | overshoot row missed |
| 4, drawn | eight XLIMITN units, three XLIMITP fingers (e07b86d) | 268.8 mV, ss_hot | 231.9 mV, ss_hot | 277.7 / 256.9 mV, ss_hot | pm_boost 15.8 deg at x_ff_cold_highrc, 10 mA |
| 5, drawn | eight XLIMITN units, two XLIMITP fingers (ccdc769) | 277.8 mV, ss_hot | 232.0 mV, ss_hot | 287.4 / 259.5 mV, ss_hot | kept |

The undershoot target of 270 mV is missed at ss_hot after these attempts: the
kept design gives 277.8 mV (every other corner is within 254 mV), and the
best figure, 268.8 mV, came only with a dip cap that the loop cannot carry at
every crossing. The next steps would change the architecture: gain ahead of
the boost devices' gates, or a dip cap that tracks the bias current over the
corners instead of the short XLIMITP's own spread.

**The quiet rows are missed on the drawn core.** A 30 mV VSNS fall lifts the
tail to 1.56 uA at ff_hot (0.59 uA at rest), and a 30 mV rise to 0.81 uA; the
budget rows ask for 0.8 uA. The schematic of 3762fff gave 0.88 and 0.80 uA
at worst (`signoff sim signoff/kildo.toml booster`). The drawn dip booster,
whose fold mirror has the drawn 10:1 ratio, answers a small fall harder.
These are stretch rows and stay listed, with the dip booster's tail 20 ns
into a 150 mV fall, 9.2 uA at ss_cold (at least 12 uA).

**Ground current rose by 0.5 uA.** The extracted core draws 3.56 uA at tt
against 3.08 uA for the schematic of 830ac94, within the 6 uA limit.

**The 0 pF overshoot is past 300 mV.** Into no load capacitor the overshoot
is 334.8 mV at ss_hot (stretch row, listed); the undershoot is 239.3 mV.

**The disabled output sits at 127 mV at ff_hot.** With EN low and a 12 kOhm
load (100 uA at 1.2 V) the pass device's leakage holds VOUT at 127 mV at
ff_hot and below 5 mV at every other corner and load (enable bench,
vout_off_mv). No row limits it.

**The crossings.** `make crossings` at ccdc769 runs each short bench once,
without mismatch, at x_ss_cold, x_ff_hot_1v6, x_ss_hot_lowrc and
x_ff_cold_highrc (`signoff/crossings/kildo_crossings.toml`). Every binding row
is met there: VOUT 1.1988 to 1.2071 V nominal, dropout 144.2 mV at worst
(x_ss_cold), ground current 3.80 uA at worst (x_ff_hot_1v6), undershoot
283.7 mV and overshoot 257.3 mV (both x_ss_hot_lowrc), settling 0.16%, phase
margin 81.1 deg, pm_boost 37.0 deg (x_ss_hot_lowrc), start-up and enable errors
below 1e-4 %. The misses are stretch rows: the 0 pF overshoot (344.7 mV at
x_ss_hot_lowrc, 329.7 mV at x_ff_hot_1v6), the quiet rows (2.16 uA for a fall
and 1.31 uA for a rise at x_ff_cold_highrc) and the dip booster's 20 ns figure
(3.8 uA at x_ss_hot_lowrc, 9.2 uA at x_ss_cold). The crossings' undershoot at
x_ss_hot_lowrc is 6 mV above the locked corners' worst, inside the 300 mV limit
but not covered by the mismatch rows, whose corners are the locked five.

The core is 22,706 um2 as drawn (the LVS run's area) and carries 1,255 fF of
extracted wiring.

## Model

These figures come from the model bench, `signoff sim signoff/kildo.toml
model --corner ss_hot`, at the commit named, on the extracted core. The
commits before 391faaa were not kept apart; their runs were of the model
files as they stood in the working tree then.

**The first model's undershoot was a third low.** With the amplifier's output
settling through a lag set by the tail current alone, the model dipped by
184 mV at ss_hot where the transistors dip by 277.8 mV. Probes of the
transistors' step showed why. The dip booster's current first discharges TAIL,
which falls from 0.30 V to 0.11 V between 18 and 34 ns after the edge, and only
then does the REF device carry it, so the pull-down mirror starts near 29 ns.
At 0.11 V the booster's sinks also lose current: a 250 mV fall on the booster
bench gives 32.8 uA with TAIL held at 0.226 V and 26.8 uA at 0.12 V. The model
now has the pair's common source as a node, with the pair's EKV law, the
capacitance of TAIL and sinks that lose current as TAIL nears ground (scaled
from the booster run at the two TAIL voltages), and each side settles through
a mirror lag fitted with the simulated source. The error at ss_hot fell to
12.4% (391faaa); with a fixed lag of the tail it had been 27.8%, and with a
lag fitted to small input steps 21.2%.

**A second, dead operating point.** The first fitted pass device had a
negative drain-induced barrier lowering and a channel-length term of 3.7 /V,
which at VSD of 227 V gave no current, and ngspice's gmin stepping found
VOUT at -225 V. The fit now keeps both drain terms non-negative, and the model
holds VSD to 0 to 1 V in them, the range that is fitted.

**The amplifier's tanh scale was half its value.** The slope of the net output
at balance is the gain times the tail over the scale, not over twice the
scale. The known-answer test of the fit caught it with a factor of 2.04; the
tanh was later replaced by the pair's law.

**The dip booster's fit never moved.** The fit's response took the dip side's
sense node with the wrong sign, so the exponential law saw a rise and stayed
off, and the fit ended at 11.8 uA rms. Both sides are now fitted on the step's
magnitude, and the dip side's rms error is 0.49 uA.

**A dead booster stopped the bench.** With the planted fault boost_bias_off the
dip booster adds 0.1 uA for a 250 mV fall, and its sink scale, a ratio of two
near-zero currents, fell outside its range. A booster that adds under 0.5 uA
now takes the resting sink's scale (a083134). With the fault applied, the
model dips by 417.9 mV at ss_hot and 352.7 mV at tt against 427.5 and 380.7 mV
on the transistors, so the model's 300 mV row fails, as the fault requires.

The model is still low by 10 to 15% over the corners: its dip booster rises
about 3 ns ahead of the transistors'. Without the booster, in the fault's run
above, it is within 2.3 to 7.4%.

## Protection

### Booster hold

The figures of this part come from ngspice runs of a scratch enable, pulse and
short deck kept outside the repository, on the schematic core at the corner
named, unless a `signoff` command on the extracted core and its commit are
named.

**Every enable lifted the dip booster's gate 0.65 V above VIN.** With EN low,
GP and BP rested at VIN while VOUT sat at 0 V, so their 1 pF filter capacitors
held VIN. When VOUT rose, the capacitors carried GP to 2.60 V and BP to
2.79 V at ff_cold, over a FOLD near 0 V, and the replica node REPP can only
source current, so GP took microseconds to come back. GP, BP and SP are now held
at VIN and GN at VSS while EN is low or VOUT is below an NMOS threshold, and a
delay releases them once VOUT is up, so the capacitors take up VOUT's rise with
their nodes on the rails.

**A release before VOUT had settled still lifted GP above VIN.** With the
boosters held, VOUT rises at about 0.1 V/us on enable, and a first 5 us delay
released GP at VOUT 0.9 V: GP then reached 2.01 V at ff_cold. The delay now
runs for about 35 us after VOUT passes the detector's threshold.

**At VIN 1.95 V the rating leaves 10 mV, and the EN edges used it up.** The
first complete hold kept GP and BP at the rail, but the EN edges kicked other
nodes past it at ff_cold: PB by 56 mV and REPP by 44 mV above VIN as the bias
turned on, SP to 2.19 V after EN fell (PB's rise through XLIMITP's gate, with SP
floating), DET to -0.31 V, the inner node of a NAND to -0.06 V, and inverter
outputs by 15 to 35 mV through their gate-to-drain charge. The fixes, tried one
at a time: MOS capacitors on PB (1.1 pF), REPP, DET, ENB, READY and DELAY; a
hold switch on SP; XDETEN to tie DET while disabled; an inverter in place of the
NAND; and minimum length on the logic devices that see fast edges. On the
schematic the enable bench then stays within 1.959 V at ff_cold and ff_hot.

**The extraction added its own kicks.** On the drawn core READY sits beside
HOLDN's track, and DELAY, whose NMOS capacitor has no channel near VSS, was
pulled 12 mV below it when DET fell. Larger capacitors on READY (134 fF) and
DET (76 fF) and a PMOS capacitor on DELAY brought the worst figure from 1.970 to
1.961 V (`signoff sim signoff/kildo.toml enable` at ff_cold and ff_hot). The
longer XDETLOAD of the next entry lengthened the DET and DELAY tracks side by
side, and the figure settled at 1.962 V with a 100 fF capacitor on DELAY. That
was still 2 mV over the 1.96 V row.

**The short detector cost too much ground current.** XDETLOAD, 0.42/4 um,
carried about 90 nA at tt, and with the sense finger the ground current reached
3.929 uA on the extracted core at 1da28c1, 0.37 uA above the 3.56 uA of the
design before protection. At 0.42/19 um it carries about 18 nA, and the ground
current is 3.859 uA (`signoff sim signoff/kildo.toml dropout iq loadstep
stability booster dc --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
-j 2` at e5fdece). DET then takes about 2 us to rise in a short.

**The trapezoidal rule rang on the hold's edges.** READY read 54 mV below VSS
at ff_cold with ngspice's default integration and not with Gear. The enable,
start-up and short benches integrate with Gear.

**A pfet bin stopped the model bench at ss.** The kit's pfet_01v8 bin for 1 to
3 um wide, 8 to 20 um long devices has a negative Pclm at the ss corner, and a
1/16 um XDELAYFEED stopped ngspice in the model bench's booster deck at ss_cold
and ss_hot. XDELAYFEED is now 0.55 um wide, in the next bin.

**Checking every device found four more nodes past the rating.** With all 74
MOS devices in the stress list, `signoff sim signoff/kildo.toml enable startup
short --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at e5fdece gave
stress_enable 1.9615 V at ff_cold with no load, and the same decks run again
with every device's figure printed showed four causes.

| Node | Past its rail | Worst device | Cause |
|---|---|---|---|
| DELAY | 11.5 mV below VSS for 6.4 us, ff_cold | XDELAYFEED, 1.9615 V | DET's fall, through 3.5 fF of neighbouring tracks, into DELAY's 0.13 pF near VSS |
| ENB of the bias | 11 mV above VIN for 2.5 ns, ff_cold | XINVERTN of the bias, 1.961 V | EN's rise through the 0.5 um inverter's channel charge |
| READY | 10.6 mV above VIN for 0.3 ns, ff_cold | XREADYN, 1.9606 V | HOLDN's rise beside READY's track |
| GATE | 10.2 mV above VIN for 71 ns, ff_hot | XPULLDOWN, 1.9602 V | pass leakage lifting VOUT before the amplifier's tail has slewed |

GATE's case needs a word. While EN is low the tail node floats up to about
0.57 V, and at 0.4 uA the tail takes about a microsecond to bring it down after
EN rises. Until then only XGATEHOLD in kildo_protect holds GATE, and the Miller
current that the rising VOUT drives through it drops 10 mV.

The fixes are:

- a 4/10 um XDELAYPCAP, 0.34 pF near VSS, with DET moved to the top track, away
  from DELAY
- a 0.15 um inverter in the bias, as in the booster
- a 2 um XREADYP and a 3/5 um XDETCAP
- in the core, a 0.4 uA copy of the tail, switched by DET, that pulls GATE down
  while VOUT is below the short detector's threshold

The same command at 048a1c6 gives stress_enable 1.9594 V at ff_hot (PB 9.4 mV
above VIN as EN rises, as before) and stress_startup 1.9504 V.

**A hard short over-stressed the booster for microseconds.** The short's 1.2 V
step couples through the filter capacitors onto GP and GN, and through Cc onto
GATE. XCN pulls GN to -0.66 V at ff_cold, and GN drags the one-way node REPN
below VSS through XRN, where only XREPBIASN's 100 nA lifts it until the 18 nA
detector fires about 2 us later. Hold switches of 5/0.15 um gave 2.35 V at
ff_cold and 2.07 V on release, and 10/0.15 um switches 2.35 V and 2.02 V. The
drawn 4/0.15 um switches give 2.343 V at ff_cold, 2.048 to 2.343 V over the
corners, and 1879 ns above 1.96 V on XREPBIASN (the command above at e5fdece).
With that detector the hold stops the dip booster only after microseconds, and
the current stays above 50 mA for 1.59 to 2.85 us.

**Clamps and a fast detector cut the over-stress to nanoseconds.** NMOS clamps
from VIN with their gates on NB (XCLAMPREPN and XCLAMPGP) hold REPN and GP once
they fall a threshold below NB, and carry nothing at rest. XDETSHORT, a pfet
gated by VSNS, lifts DET as VSNS falls, so the hold ties GN to VSS 43 ns into a
short at ff_cold and 65 ns at tt, where the 18 nA detector took about 2 us.
With VOUT up it leaks 0.2 nA at tt. In the core, a clamp on NB holds GATE. It
is fed through a pfet only while VOUT is a threshold below VIN, because in
dropout the amplifier holds GATE at about 50 mV, where the clamp conducts. Fed
from VIN alone, it raised the dropout at ss_cold from 144 to 158 mV on the
schematic. At 048a1c6 the short reaches 2.111 V at ff_cold, with 7.0 ns above
1.96 V on the worst device and 36 ns on any, and 1.885 to 2.111 V over the
corners. The time above 50 mA is 0.12 to 0.25 us. What is left lasts
nanoseconds: the release's 1 ns step through the 1 pF filter capacitors lifts
GP and BP 0.16 V over VIN against the hold switches, VSNS's rise at the release
lifts DET 33 mV over VIN through XDETSHORT's gate for 34 ns, GP dips below VSS
in the short's first nanosecond, and ENB in kildo_protect is kicked 16 mV below
VSS for 0.15 ns. The row stays listed, with the four attempts as its
out_of_reach records.

**The clamps cost nothing in regulation.** They stay off while their nodes
rest, so the regulation figures barely move. The table compares `signoff sim
signoff/kildo.toml dropout iq loadstep stability booster dc --samples 0
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at e5fdece and at 048a1c6,
worst over the corners.

| Figure | e5fdece | 048a1c6 |
|---|---|---|
| Ground current at tt | 3.859 uA | 3.859 uA |
| Dropout at 10 mA | 145.3 mV, ff_hot | 145.9 mV, ff_hot |
| Undershoot | 281.0 mV, ss_hot | 282.0 mV, ss_hot |
| Overshoot | 232.6 mV, ss_hot | 232.1 mV, ss_hot |
| Phase margin | 81.6 deg | 81.6 deg |
| pm_boost | 39.1 deg | 38.9 deg |
| Tail 20 ns into a 150 mV fall | 8.1 uA, ss_cold | 7.8 uA, ss_cold |

`signoff run signoff/kildo_core.toml -j 2` at 048a1c6 passes, with boost_dip at
16.4 uA at worst (ss_hot) and a core area of 29,090 um2.

With 30 mismatch samples (`signoff sim signoff/kildo.toml loadstep --samples 30
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` at 048a1c6) the undershoot is
292.0 mV at ss_hot, mean plus 3 sigma. The baseline of the load-step bench has
VSNS on VSS, so its DET stays high and the start-up pull-down draws 0.4 uA from
its GATE. Its settling error 5 us after each edge rose from 1.1 to 5.1% to 3.6
to 9.5%.

**Two parts of the attempt were dropped.** A clamp from VIN on GN became the
worst device itself, because GN still falls 0.45 V below VSS within the 1 ns
edge, and the clamp's drain to source reached 2.4 V. Sensing that clamp's current
through a pfet diode to fire the hold left the diode's node resting at VIN,
where the hold's own edges lifted it 60 mV above VIN, and a keeper strong
enough to stop that also stopped the detection.

### Current limit and discharge

These figures come from `signoff sim signoff/kildo.toml short dropout iq
loadstep stability --samples 0` at the five corners, at 2715f5e, on the
extracted core, unless a run outside the repository is named.

**The sense finger drew eleven times its share at light load.** A 0.64 um
finger, a thousandth of the pass width, carried 1.1 uA beside 100 uA of load at
tt, and the ground current rose from 3.56 to 4.66 uA. In the kit's models a
narrow finger at L = 0.15 um has a far lower threshold in weak inversion than
the pass device's 10 um fingers, and its drain near VSS adds barrier lowering
that the pass device, at 0.6 V, does not see. The finger is now 0.42 um, the
least width the kit draws: 0.28 uA at tt, and a ground current of 3.84 uA.

**The sensed ratio moves with the drain voltages.** At tt the trip holds about
15 uA of sense current, which is 22.7 mA of load at the knee, where VOUT is 10%
low, and 35.9 mA in a short, where the pass device's drain is at 0 V while the
finger's stays near 1 V. The short current is therefore 1.5 to 1.8 times the
limit over the corners, and the 50 mA row, not the 15 mA row, sets the trip.

**A trip device in weak inversion let the limit drift against the pass
device.** With a 4/1 um trip device at 80 nA, the trip voltage fell about 10%
from 0 to 70 C and the sense resistor rose 4%, so the trip current fell by
about 13% while the sense current at the dropout point rose by about 20%. No
trip then lay both above the dropout point at the hot corners and below 50 mA
in a short at ff_cold. The trip device is now 0.5/2 um and trips at about 4.5
uA, near its zero-temperature-coefficient current, where its gate voltage moves
4% over the same range. A 200 kOhm shunt across the mirror diode keeps the
mirror off until then, so the trip stays sharp. A mirror driven directly in
weak inversion leaked the trip device's current, times ten, into GATE at 10 mA:
28 nA at ss_hot and 42 nA at ff_hot. With the shunt the mirror sees at most 42
mV at 10 mA.

**A tapped sense resistor starved the pull-up at ss_cold.** Tapping the string
so that the trip sat near 1.2 V on SENSE kept the limit off at every dropout
point, but at VIN 1.6 V it left only 0.3 V across the finger in a short: 60 mA
at ss_cold, and at most 14 uA of pull-up at tt.

**The pull-up's slope bounds its strength.** The pull-up into GATE grows at
most at the slope allowed near Rz and Cc's zero (under 400 uS, 387 uS at
ff_cold) over the range between the trip and the highest SENSE voltage. It
reaches 100 uA at ff_cold and 55 uA at tt with GATE at 0 V, but only 18 to 21
uA at the ss corners, where VIN 1.6 V leaves SENSE about 0.15 V above the trip.
When the short starts, the dip booster drives the amplifier's pull-down at 80
uA or more for 2 to 3 us, and the limit balances it with about 70 mA in the
pass device at ff_cold: 1.6 to 2.8 us above 50 mA over the corners, against the
stretch row's 1 us. A booster held while VOUT is shorted removes that
pull-down. The limit loop does not ring: VOUT held past the limit moves by at
most 0.14 mV.

**The limit acts at the dropout point at ff_hot.** With GATE at the rail near
VIN 1.3 V, the finger at ff_hot carries as much as the trip allows, so the
limit lifts GATE and the dropout rises from 99.2 to 145.0 mV, 0.7 mV above the
worst corner before, ss_cold (144.2 mV, unchanged). The other corners move by 0
to 3.1 mV. A higher trip would keep ff_hot clear, but the short current at
ff_cold has no room for it, as the next entry shows.

**The finger sets the mismatch of the limit.** Ten fixed-seed samples at
ff_cold, in a DC run of the regulator with VOUT held at 0 V outside the
repository, gave 38.6 to 48.8 mA of short current (mean 42.1 mA, sigma 3.1 mA),
so mean plus 3 sigma is 51.5 mA, and a knee of 20.5 to 28.6 mA. The sense
resistor's length balances the two rows on that spread, and neither row runs
mismatch samples.

**An estimated wire load on an unused node moved the dropout.** A 5 fF estimate
left on a node that no device used any more made the operating point converge
loosely, and the dropout at tt read 131 mV instead of 119 mV. Every estimate
now sits on a node that a device uses.

**The disabled output floated.** With EN low and no load, the pass device's
leakage held VOUT at 1.24 V at ff_hot (enable bench, `--at iload=1p`, at
7678b7f). XDISCHARGE now holds it at 7.6 mV unloaded and 7.3 mV into 12 kOhm at
ff_hot, and under 0.2 mV at the other corners; with EN high it leaks 8 pA at
ff_hot, in a DC run outside the repository.

**Pass leakage lifted GATE above VIN on enable.** For about 2 us after EN
rises the amplifier's bias is still starting, so nothing pulls GATE down, while
the pass device's leakage at ff_hot (about 7.5 uA) lifts VOUT, which carries
GATE above VIN through Cc: the sense finger's gate to drain reached 2.018 V with
no load and 1.998 V at 100 uA (`signoff run signoff/kildo.toml` at 1da28c1). A
current into FOLD to raise the tail during the hold left it at 2.013 V, and a
slow release of the discharge device moved the excess to its inverter
(2.127 V). A clamp from GATE to VIN that stays on until SLOW has charged through
2.4 MOhm into 1.2 pF brings it to 1.960 V.

## Benches

**A measure window past the end of the run read zero.** ngspice clips a `meas`
window to the data, so a transient stopped at 45 us gave a settled level of 0 V
instead of an error. The measurement files now refuse a run that ends before
their last window.

**String tests in the control language compared vectors.** `if $side eq 'dut'`
looked up vectors named after the words and picked the wrong branch; the
measurement files use `strcmp`.
