Kildo design review
===================

The plan was reviewed once before design by passes that worked concrete
cases through it by hand. The table keeps each failing case that held, how the
plan or the circuit answers it, and the run that covers it. Figures are from
``signoff run signoff/kildo.toml`` at commit 830ac94, on the schematic with
estimated wire loads, worst over the five corners unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its figure now
   * - 1
     - A boost device resting at 0.1 uA gains only 8 to 13 times for a 100 mV
       kick at 70 C, so 12 uA needs a 184 to 230 mV dip.
     - undershoot, ground current
     - Booster specified in the exponential law: 0.2 to 0.4 uA of rest per
       device kept out of the tail, 12 uA at 150 mV, delay 5 ns at most. The
       dip device's well is driven with its gate.
     - booster bench, every corner: 13.8 uA peak at ss_hot for a 150 mV fall,
       but only 3.8 uA 20 ns after the step starts (listed); iq at tt 3.08 uA
   * - 2
     - A 12 uA tail at 100 uA into 100 pF puts the crossover past the output
       and divider poles: -10 to -24 deg.
     - overshoot, settling, start-up
     - Compensated divider; capped boosters; pm_boost row; Miller capacitor
       7.7 pF with 3.5 kOhm in series (see 17)
     - stability, TAIL forced to 27 uA (rise) and 25 uA (dip): pm_boost
       47.2 deg at ff_hot; loadstep VOUT peak-to-peak from 3 us after each
       edge 6.7 mV at ff_cold
   * - 3
     - A voltage break between the divider and the FB gate drives the pair
       from an ideal source and loses the divider pole.
     - hides 2
     - Double injection at FB
     - known-answer test ``stability_known``: 55.65 deg, 897.9 kHz and
       16.90 dB for an integrator through 300 kOhm into the gate capacitor
   * - 4
     - 100 pF holds only 30 pC at a 300 mV dip, so the dip is set through Cc
       in the first 10 to 30 ns; the gate moves 0.45 to 0.55 V.
     - undershoot
     - Charge budget over time; compensated divider; Cgate (0.81 pF) well
       below Cc; 250 mV target
     - loadstep: undershoot 285 mV at ss_hot (dip 53, 228 and 173 mV at 10,
       26 and 50 ns; gate swing 446 mV; tail peak 24.7 uA)
   * - 5
     - After the falling edge the boosted OTA rails GATE, and its return gives
       a second dip of 170 to 270 mV.
     - undershoot, settling
     - Undershoot and overshoot worst over both edges; GATE's rise above its
       final value printed
     - loadstep, every corner: gate rise at most 162 mV (ff_hot); undershoot
       within 300 mV at every corner
   * - 6
     - At 10 mA, VIN 1.6 V and ss_hot the pass device's gain of 4 to 5 cuts
       the bandwidth, and settling takes 3.9 to 4.9 us.
     - settling
     - Cc sized at that point
     - stability ugf_hz 96.5 kHz at ss_hot, 10 mA; loadstep settle_dev_pct
       0.34% at ss_hot
   * - 7
     - A 2 us filter runs both boosters through the start-up ramp; a 0.5 us
       filter lets an overshoot's rebound fire the other booster.
     - start-up, settling
     - Filter time constant 0.6 us (0.46 to 0.76 us over R and C)
     - startup at 100 uA and 100 pF: peak-to-peak from 20 to 80 us 0.23 mV at
       ss_cold, 0.011 mV at ff_cold; dev_pct below 1e-4 %
   * - 8
     - The ground-current table left out the tail's factor of three, the
       IBIAS source's 13 nA and the divider at low R.
     - minor
     - Table redone
     - iq at tt: 3.08 uA against 6 uA
   * - 9
     - The pair's inversion charge kicks VREF through its 100 kOhm on the
       rising edge.
     - minor
     - REF pin excursion printed; 1.5 pF on REF inside the core, which
       matches the capacitance on FB
     - loadstep vref_kick_mv: 19.1 mV at ff_hot (34 mV before the capacitor)
   * - 10
     - Dropout arithmetic used 1.48 V instead of 1.376 V.
     - minor
     - Numbers corrected
     - dropout: 144 mV at ss_cold, GATE at 0.046 V there
   * - 11
     - The boost_bias_off fault must kill the dip (PMOS) booster.
     - minor
     - Fault table names the PMOS device
     - the fault is not built yet (listed in signoff/pending)
   * - 12
     - On a falling VIN step both boosters stay off and VOUT follows VIN down.
     - minor (stretch row)
     - None within the specified booster; recorded
     - linestep: 352 mV falling and 178 mV rising at worst (stretch row,
       listed)
   * - 13
     - With EN low an opened IBIAS diode lets the pin rise to about 21 V.
     - minor
     - The diode stays on the pin; NB is switched off it and clamped to VSS,
       PB clamped to VIN
     - the enable bench is not built yet (listed); the block bench gave the
       pin at 0.58 V with EN low at tt
   * - 14
     - The forced-boost run could not be built: TAIL was no port of the core.
     - blocks 2
     - TAIL test port on kildo_core and the fixture kildo_ldo_tail
     - stability's forced cases run on the fixture at every corner
   * - 15
     - A 50 us load step with a 1 ns step over the whole run takes 50,000
       steps.
     - minor
     - The deck's step is set by its edges and the 10 ns print step
     - loadstep with the baseline: about 6 s at tt on one thread
   * - 16
     - pm_boost forced the dip booster's cap only at 10 mA, though the dip
       booster also fires at 100 uA after the falling load edge.
     - stability at 100 uA
     - pm_boost forces both caps at 100 uA. The case held: with 4 pF and no
       series resistor the dip cap forced at 100 uA left 16 deg at tt; the
       fix is that of 17.
     - stability at 100 uA, 100 pF: the lower of the two forced cases is
       pm_boost, 47.2 deg at ff_hot
   * - 17
     - Change made in the first cut: a 3.5 kOhm res_high_po in series with
       the Miller capacitor, which the plan did not have. It moves the
       undershoot's Cc path by about 27 ns of RC.
     - compensation change
     - Kept, because without it the rise booster's cap needed for a 300 mV
       overshoot leaves 16 deg with the tail forced. It has not had an
       independent review yet.
     - pm_boost and undershoot at every corner, as above
