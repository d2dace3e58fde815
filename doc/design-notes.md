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

## Benches

**A measure window past the end of the run read zero.** ngspice clips a `meas`
window to the data, so a transient stopped at 45 us gave a settled level of 0 V
instead of an error. The measurement files now refuse a run that ends before
their last window.

**String tests in the control language compared vectors.** `if $side eq 'dut'`
looked up vectors named after the words and picked the wrong branch; the
measurement files use `strcmp`.
