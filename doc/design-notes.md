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
finger's stays near 1 V. The short current was therefore 1.5 to 1.8 times the
limit over the corners, and the 50 mA row, not the 15 mA row, set the trip,
until the fold of the entry on high-resistance poly below.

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
to 3.1 mV. A higher trip would have kept ff_hot clear, but the short current
at ff_cold had no room for it, as the next entry shows. The cascode of the
entry on high-resistance poly below ends this.

**The finger sets the mismatch of the limit.** Ten fixed-seed samples at
ff_cold, in a DC run of the regulator with VOUT held at 0 V outside the
repository, gave 38.6 to 48.8 mA of short current (mean 42.1 mA, sigma 3.1 mA),
so mean plus 3 sigma is 51.5 mA, and a knee of 20.5 to 28.6 mA. The sense
resistor's length balances the two rows on that spread.

**The rows did not see the finger's spread.** short_circuit and current_limit
judged the nominal transistors only, so the spread above was unchecked. The
short bench takes about 28 s a run, too long for 30 samples at five corners,
so the short_dc bench takes both figures at DC in about 5 s. It holds VOUT at
0 V through 10 mOhm in an operating point, and sweeps a conductance load from
10 mA at 1.2 V to 60 mS in 4 mS steps. The project rows short_circuit_mismatch
and current_limit_mismatch hold mean plus and mean minus 3 sigma of 30
samples at every corner.

The booster's hold has engaged in the operating point, as it has in the short
bench a few microseconds into the short, so the two short currents agree within
0.01% at every corner (35.38 mA at tt and 42.12 mA at ff_cold in both, `signoff
sim signoff/kildo.toml short` and `short_dc` with `--samples 0 -j 2` at the
five corners, at 383caa7). The DC knee is 2.6 to 6.0% lower than the short
bench's (21.42 against 22.39 mA at tt, 23.23 against 23.86 mA at ff_cold),
because the bench's 40 us ramp pulls VOUT down fast enough to work the dip
booster, whose extra pull-down the limit must then balance. With the 140 um
resistor, a ramp ten times slower gave 21.86 mA at tt, against 21.81 mA from a
0.25 mS sweep, both in copies of the decks outside the repository. The 4 mS
step reads the knee 0.14 to 0.54% lower than the 0.25 mS step.

With the 140 um sense resistor the 30 samples held both rows, but the short
at ff_cold came within 1.22 mA (0.58 sigma) of 50 mA while the limit at ss_hot
kept 1.49 mA (1.0 sigma) above 15 mA. Both figures scale with the sense
resistor's conductance, so XRSENSE went to 142 um (67 kOhm at tt), which left
0.79 sigma on the short and 0.83 sigma on the limit. A second sense finger
would cut the spread by about a square root of two, but it raised the ground
current at tt from 3.86 to 4.12 uA in the iq bench, over the design's budget
of 3.86 uA. The table gives `signoff sim signoff/kildo.toml short_dc --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 2` at 875bf14 (140 um) and
383caa7 (142 um).

| Corner | Short, mean + 3 sigma, 140 um | 142 um | Limit, mean - 3 sigma, 140 um | 142 um |
|---|---|---|---|---|
| tt | 41.97 mA | 41.52 mA | 16.73 mA | 16.44 mA |
| ss_cold | 43.10 mA | 42.58 mA | 17.96 mA | 17.61 mA |
| ss_hot | 38.03 mA | 37.57 mA | 16.49 mA | 16.22 mA |
| ff_cold | 48.78 mA | 48.33 mA | 18.52 mA | 18.21 mA |
| ff_hot | 41.98 mA | 41.60 mA | 17.29 mA | 17.02 mA |

The longer resistor raises the dropout at ff_hot from 145.3 to 148.3 mV, which
makes ff_hot the worst corner ahead of ss_cold (144.2 mV), and leaves the
ground current at tt at 3.859 uA (`signoff sim signoff/kildo.toml dropout iq
--samples 0 -j 2` at the five corners, at 875bf14 and 383caa7). In the short
bench at 383caa7 the limit is 22.0 to 23.9 mA and the short 31.8 to 42.1 mA
over the corners, against 22.3 to 24.2 mA and 32.2 to 42.5 mA at 31c27fb,
which has the 140 um resistor. The VOUT rows still hold at 383caa7, with
1.1883 V at ss_cold and 1.2194 V at ff_hot (`signoff sim signoff/kildo.toml dc
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 30 -j 2`).

**The booster's short clamps widened the short's spread.** With the clamps
and the start-up pull-down on GATE of 048a1c6, the held short at ff_cold rose
from 42.1 to 42.4 mA without mismatch, and its mean plus 3 sigma from 48.3 to
51.0 mA, over the 50 mA row (`.ci/run` on a clean clone of 5571462). XRSENSE
went to 148 um, about 70 kOhm at tt. `signoff sim signoff/kildo.toml short_dc
--corner ff_cold,ss_hot --samples 30` then gives 49.64 mA at ff_cold and a
limit of 15.56 mA at mean minus 3 sigma at ss_hot. On the clean-clone run at
fed4ab4 the dropout at ff_hot, where the limit acted at the dropout point, was
157.6 mV (148.8 mV at 142 um), and the ground current at tt stayed 3.859 uA.
Both rows held with under a quarter of a sigma to spare, so the resistor alone
had no more room.
A second sense finger, the other lever, takes the ground current over its
budget (4.12 uA at tt).

**The crossings spread the limit wider than the corners.** `make crossings`
at 77a0950, which runs the short and enable benches among the others at the
four crossings of `signoff/crossings/kildo_crossings.toml`, meets every binding
row but stress_short without mismatch. The sense resistor's own corner moves
the trip against the transistors', though. Slow transistors with low-resistance
poly (x_ss_hot_lowrc) hold 48.3 mA in a short, and fast transistors with
high-resistance poly (x_ff_cold_highrc) limit at 17.7 mA. The finger's
mismatch of about 7% a sigma would take mean plus 3 sigma past 50 mA at the
first crossing and below 15 mA at the second. The locked corners pair slow
transistors with high resistance, so no row saw this. The next entry gives the
fix, and `signoff/kildo_passives.toml` now holds both rows there with
mismatch. At 77a0950 stress_short read 1.980 V at x_ss_cold and 2.099 V at x_ff_cold_highrc,
and stress_enable 1.9586 V at x_ff_cold_highrc.

**The limit took the rated load where fast transistors meet high-resistance
poly.** At ff with res and cap high and 70 C, `signoff sim
signoff/kildo_passives.toml dropout --corner ff_hot_highrc --samples 0` at
0e50ffb read 351.3 mV of dropout, and the file's 30 samples gave VOUT 1.1287 V
at mean minus 3 sigma and 621.7 mV of dropout at mean plus 3 sigma. Two causes
added up. The finger's drain sat on SENSE, at 0.852 V at VIN 1.6 V and 10 mA,
while the pass device's drain sat on VOUT, so as the pass device entered triode
at low headroom the finger, still saturated, took a larger share of the load
than its 1/1500 of the width. And the high-resistance corner turned that
current into a higher sense voltage.

The trip cannot follow the resistor's corner. With no standing current in the
limit, every term of the trip voltage is a device voltage or a ratio of
resistors, so the trip current scales with the sense resistor's conductance.
The fix removes the first cause and makes room for the second. XCASCODE, an lvt
PMOS gated by FB, holds the finger's drain at FB plus its source-gate voltage,
0.08 V below to 0.17 V above VOUT at 10 mA over the five corners and the two
high-resistance ones, at VIN 1.6 and 1.95 V. In a short FB is at 0 V and the
cascode is fully on. The sense resistor is split, and XFOLD, gated by VOUT,
shorts its lower 80 um while VOUT is up. In a short it opens, so the held
current falls to the knee or below it, and the knee can sit higher.

These attempts ran `signoff sim` of short_dc, dropout and the short bench on a
configuration outside the repository that added the crossing corners to
`signoff/kildo.toml`, without mismatch unless stated.

| Cascode, sense resistor | Dropout at ff_hot_highrc | Knee | Short | Why not kept |
|---|---|---|---|---|
| pfet_01v8 4/0.15 um, 148 um | 101.6 mV | 16.8 mA at ff_hot_highrc, 44 to 46 mA at ss | 41.9 mA at ff_cold | at ss_hot the drain sits 0.15 to 0.25 V above VOUT and starves the finger at VIN 1.6 V; no room at high-resistance poly |
| pfet_01v8_lvt 4/0.35 um, 111 and 66 um folded | 117.8 mV | 19.7 mA at ff_hot_highrc | 36.5 mA at ff_cold | the limit still acts at the dropout point |
| pfet_01v8_lvt 1/0.35 um, same | 101.6 mV | 21.2 mA at ff_hot_highrc | 48.0 mA at ss_hot_lowrc (short bench) | the narrow cascode's drop in a short at ss takes the finger's headroom |
| pfet_01v8_lvt 1/1 um, same | 101.6 mV | 28.5 mA at ff_hot_highrc | 46.9 mA at ss_cold | the same, worse |
| pfet_01v8_lvt 4/0.5 um, 100 and 80 um folded | 101.6 mV | 22.6 mA at ff_hot_highrc | 36.2 mA at ff_cold | kept |

With the last, `.ci/run` on a clean clone of 445e500 gives a short of 43.9 mA
at ff_cold and a knee of 27.1 mA at ff_hot at mean plus and minus 3 sigma of
the short_dc samples, against 49.6 and 15.6 mA before, and a dropout of 101.4
mV at ff_hot. The copy above read the same dropout with XLIMIT's gate on VIN,
so the limit no longer acts at the dropout point. At the opposite corners of
`signoff/kildo_passives.toml` the same run holds VOUT at 1.1869 V at mean minus
3 sigma, the dropout at 113.4 mV and the knee at 18.7 mA with fast transistors
and high-resistance poly, and the short at 47.7 mA with slow transistors and
low-resistance poly. The ground current at tt fell from 3.859 to 3.724 uA,
because the finger's drain, now near VOUT, sees less barrier lowering at light
load: in an operating point at tt and 100 uA the finger carries about 0.15 uA,
against 0.28 uA before. At VIN 1.6 V the short_dc knee at the ss corners rises
to 39 to 46 mA (at ss_cold the pass device's own capability), because the
finger's headroom there runs out before the pass device's. `make crossings` at
445e500 meets every binding row at the four crossings but stress_short, as at
77a0950 (1.980 V at x_ss_cold and 2.080 V at x_ff_cold_highrc), and the short
bench there holds 39.7 mA at x_ss_hot_lowrc and limits at 27.0 mA at
x_ff_cold_highrc, without mismatch.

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

**A crossing in the first step of a DC sweep was misplaced.** A `meas find ...
when` whose crossing lay between the first two points of a DC sweep returned a
point outside the sweep, or a wrong one inside it, while the same crossing one
step later read correctly. The short_dc sweep starts at 10 mA, far below the
knee, and its measurement refuses a knee within the first step.

**String tests in the control language compared vectors.** `if $side eq 'dut'`
looked up vectors named after the words and picked the wrong branch; the
measurement files use `strcmp`.

**The regression ran for half an hour.** Two clean-clone runs of `.ci/run` took
29 min 21 s and 32 min 56 s (Kildo design review, row 37), and the next stage
adds configurations and extracted leaves. The profile below comes from
`make signoff` at ea19830, which ran both configurations side by side with
signoff's default of one job a core (8). Its stress list held 50 devices, against 75
since 61e57d3. It started on an otherwise idle machine, but other simulations
shared the machine for most of it, so its wall times run long. Each run's wall
time is the time between its folder's `cells.spice` and its `run.log`
(`command.log` for the model).

| Configuration | Check | Wall time at ea19830 |
|---|---|---|
| signoff/kildo.toml | spec | 2,799 s |
| signoff/kildo.toml | faults | 460 s |
| signoff/kildo.toml | whole | 3,260 s |
| signoff/kildo_core.toml | DRC, LVS and extraction | 24 s |
| signoff/kildo_core.toml | spec (booster) | 195 s |

The cost of a bench is its CPU time a run, timed at one corner, times its
runs in CI. To time a run, you let `signoff sim signoff/kildo.toml BENCH
--corner C --samples 0 -j 2` write the deck, then time `ngspice -b run.sp` in
its run folder with signoff's start-up file (one thread, HSPICE mode). Each
figure below is the lower of two such timings, taken with the machine shared,
of the decks of 61e57d3 (before) and of 49d3d91 (after). The model bench
starts five ngspice runs at once, so its decks were timed one by one from the
run folder above.

| Bench | Runs in CI | Corner timed | Wall time summed at ea19830 | CPU a run, before | CPU a run, after | CPU in all, before | CPU in all, after |
|---|---|---|---|---|---|---|---|
| loadstep, mismatch rows | 150 | ss_hot | 9,627 s | 21.6 s | 10.6 s (loadstep_alone) | 3,240 s | 1,590 s |
| loadstep, nominal and 0 pF | 10 | ss_hot | 916 s | 21.6 s | 18.9 s | 216 s | 189 s |
| dc | 150 | ss_cold | 4,415 s | 22.4 s | 7.6 s | 3,360 s | 1,140 s |
| model, with its fault | 10 | tt | 2,438 s (clean run only) | about 320 s | about 320 s | 3,200 s | 3,200 s |
| enable | 15 | tt | 1,711 s | 46.5 s | 46.5 s | 700 s | 700 s |
| booster, both configurations | 10 | ss_cold | 820 s (kildo.toml only) | 88.9 s | 31.7 s | 889 s | 317 s |
| dropout | 5 | ss_cold | 845 s | 83.0 s | 8.0 s | 415 s | 40 s |
| short, with its fault | 10 | tt | 244 s (clean run only) | 23.1 s | 23.1 s | 231 s | 231 s |
| linestep | 10 | tt | 525 s | 10.2 s | 10.2 s | 102 s | 102 s |
| startup | 20 | tt | 199 s | 5.2 s | 5.2 s | 104 s | 104 s |
| stability, with its fault | 40 | tt | 86 s (clean run only) | 2.3 s | 2.3 s | 92 s | 92 s |
| psrr and iq | 6 | tt | 20 s | 0.7 and 1.4 s | the same | 5 s | 5 s |
| all | | | | | | 12,550 s | 7,710 s |

The model's run is two booster transients at a 1 ns step (98 s each), the
amplifier's dc sweeps (90 s), the transistor load step (12 s) and the fits. It
is now the largest cost, and it was not changed.

**Every point of a dc sweep cost a whole operating point.** In the HSPICE
compatibility mode that signoff's start-up file sets, ngspice solves each point
of a dc sweep afresh, from its junction guesses through dynamic gmin stepping,
instead of from the point before. Each point of the regulator took about 1,300
Newton iterations, or 0.45 s at ss_cold, against three without the mode. The
dc bench now sweeps both ends and the middle of the 25 mV grid from 1.6 to
1.95 V at each load, and then walks the grid from the lowest of them while
VOUT keeps falling and from the highest while it keeps rising. Unless VOUT has
more than one low or high over the line, that gives the range of the whole
grid in 15 points instead of 45. The dropout bench sweeps every tenth point of
its 2 mV grid down from 1.8 V, and then the whole grid only across the 20 mV
step where VOUT falls through its target (52 points instead of 401). Because
each point is solved on its own, a point that both sweeps share gives exactly
the same VOUT. Both decks also skip the plain Newton attempt that ngspice
makes before gmin stepping (`.option noopiter`), because it failed at every
point. `dc.meas` now leaves the VIN of each sweep's extremes, `dc_range.meas`
prints the range once every sweep has been measured, and `dropout.meas` takes
its target from the first sweep and brackets the crossing for the next.

**The mismatch rows simulated the baseline too.** The loadstep deck
simulates the baseline beside the regulator, which doubles each run, and the
baseline's figures are needed only at the nominal runs. The two mismatch rows
now read the same step from `benches/loadstep_alone.spice`, which shares the
source, load and probes of the regulator with `benches/loadstep.spice`
through `loadstep_regulator.spice` and `loadstep_run.spice`. The locked rows
still read `loadstep`. `loadstep.meas` measures the regulators that
`step_sides` lists, and refuses a missing or misspelt list.

**The edge clock cost four steps a nanosecond.** After every breakpoint
ngspice cuts the next step to a tenth of the gap, so the 1 ns breakpoints of
`edge_clock.spice` took about 2,200 steps for each 500 ns window, half of the
load step's run. Every dip and overshoot of the load step lies within 130 ns of
its edge, and the baseline's overshoot within 210 ns, so the load step now
clocks 300 ns from each edge (the clock's new `span` parameter). The booster
bench held a 1 ns step over its whole 105 us. It now clocks 500 ns from each
VSNS step, where every peak lies within 220 ns over the corners, and steps at
10 ns elsewhere. The enable, short and linestep benches keep their 500 ns
windows, because their stress and settling figures come from the whole run.

**The faults reran the model two corners at a time.** Signoff splits a run's
cores among its faults, so with one job a core each of the three faults of
`kildo.toml` got two. The model fault then characterised its five corners in
three rounds, 460 s at the end of the run. `make signoff` now passes
`-j` twice the machine's cores (`SIGNOFF_JOBS`), which gives each fault five,
and the runs before the faults share the cores as before.

These are the figures of each changed deck at the corners where its binding
rows are worst, before (61e57d3) and after (49d3d91):

| Deck | Corner | Figure | Before | After |
|---|---|---|---|---|
| dc | ss_cold | vout_min_v, vout_max_v | 1.19878, 1.20385 V | the same |
| dc | ff_hot | vout_min_v, vout_max_v | 1.20112, 1.20725 V | the same |
| dropout | ff_hot | dropout_mv | 145.325 mV | 145.327 mV |
| dropout | ss_cold | dropout_mv | 144.215 mV | 144.219 mV |
| loadstep | ss_hot | undershoot_mv, overshoot_mv | 280.986, 232.605 mV | the same |
| loadstep | ss_hot | settle_dev_pct | 0.239523% | 0.23944% |
| loadstep_alone | ss_hot | undershoot_mv, overshoot_mv | 280.986, 232.605 mV (loadstep) | the same |
| booster | ss_hot | tail_peak_ua_dn150 (boost_dip) | 16.5743 uA | 16.5734 uA |
| booster | ss_cold | tail_20ns_ua_dn150 | 8.10577 uA | 8.14705 uA |
| booster | ff_hot | tail_peak_ua_up30, tail_peak_ua_dn30 | 0.808926, 1.25806 uA | 0.808787, 1.2578 uA |

With 30 mismatch samples (`--samples 30`), vout_low at ss_cold and vout_high
at ff_hot are 1.188328 and 1.219358 V as in the ea19830 run, and at ss_hot
undershoot_mismatch reads 290.4775 mV against 290.4997 mV and
overshoot_mismatch 256.8529 mV against 256.8521 mV. The 20 ns samples of the
booster sit on a steep edge and move by up to 0.5%, all in stretch rows, while
its peaks move by less than 0.001 uA.

Summed, the benches of one CI run come to about 7,700 CPU seconds instead of
12,550. On 8 cores that makes about 12 minutes of spec and 4 minutes of faults
for `kildo.toml`, with the 80 s of `kildo_core.toml` beside them, or about 17
minutes for `make test` against the 29 to 33 minutes before. On 2 cores it
would take about an hour. These are estimates until the next clean-clone run
of `.ci/run`.

**The measured regression is longer than the estimate.** On a clean clone
with an empty HOME, `.ci/run` took 27 min 57 s at 5571462, a run that failed
short_circuit_mismatch and shared the machine with other simulations, and
24 min 31 s at fed4ab4 on this 8-core machine with nothing else running. In the second
run the spec of `kildo.toml` took 1184 s and its faults 255 s. The
estimate left out the 150 runs of the new short_dc deck (about 6 s each), the
longer stress list and the booster's new devices, and the model bench, at about
320 s a run, still dominates the faults. The 22 minute aim is missed and
listed in `signoff/pending`. The model's two booster decks, which keep a 1 ns
step over their whole 101 us, are the next cut to make.
