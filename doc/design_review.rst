Kildo design review
===================

The plan was reviewed before design by passes that worked concrete cases
through it step by step, and the first cut was reviewed the same way (rows 18 to
26). The signed-off design and its protection plan were reviewed next (rows 27
to 35), then the protected design and the plan for drawing the rest (rows 36
to 44). Row 45 came from a run at a crossing of the ranges. The table keeps
each failing case that held, how the plan or the circuit answers it, and the
run that covers it. Rows 38, 39, 41 and 42 concern
the drawn pass device, kildo_protect and divider, which are not drawn yet, so
they are not in the table. Figures of rows 1 to 26 are from
``signoff run signoff/kildo.toml`` and ``signoff run signoff/kildo_core.toml``
at commit a083134, and those of rows 27 to 45 from the same runs and
``signoff run signoff/kildo_passives.toml`` at commit 445e500, on the
extracted control core with the other leaves as schematic,
worst over the five corners unless a corner is named.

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
     - booster bench, every corner: 17.2 uA peak at ss_hot for a 150 mV fall,
       but only 9.2 uA 20 ns after the step starts at ss_cold (stretch row,
       listed); iq at tt 3.56 uA
   * - 2
     - A 12 uA tail at 100 uA into 100 pF puts the crossover past the output
       and divider poles: -10 to -24 deg.
     - overshoot, settling, start-up
     - Compensated divider; capped boosters; pm_boost row; Miller capacitor
       7.7 pF with 2.5 kOhm in series (see 17)
     - stability, TAIL forced to 26 uA (rise) and 42 uA (dip): pm_boost
       39.1 deg at ff_hot, and 37.0 deg at worst over the crossings;
       loadstep VOUT peak-to-peak from 3 us after each edge 4.1 mV at ff_cold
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
     - loadstep: undershoot 277.8 mV at ss_hot (dip 47, 236 and 172 mV at 10,
       26 and 50 ns; gate swing 446 mV)
   * - 5
     - After the falling edge the boosted OTA rails GATE, and its return gives
       a second dip of 170 to 270 mV.
     - undershoot, settling
     - Undershoot and overshoot worst over both edges; GATE's rise above its
       final value printed
     - loadstep, every corner: gate rise at most 267 mV (ff_hot); undershoot
       within 300 mV at every corner
   * - 6
     - At 10 mA, VIN 1.6 V and ss_hot the pass device's gain of 4 to 5 cuts
       the bandwidth, and settling takes 3.9 to 4.9 us.
     - settling
     - Cc sized at that point
     - stability ugf_hz 95.4 kHz at ss_hot, 10 mA; loadstep settle_dev_pct
       0.24% at ss_hot
   * - 7
     - A 2 us filter runs both boosters through the start-up ramp; a 0.5 us
       filter lets an overshoot's rebound fire the other booster.
     - start-up, settling
     - Filter time constant 0.6 us (0.46 to 0.76 us over R and C)
     - startup at 100 uA and 100 pF: peak-to-peak from 20 to 80 us 0.78 mV at
       ss_hot, 0.029 mV at ff_cold; dev_pct below 1e-4 %
   * - 8
     - The ground-current table left out the tail's factor of three, the
       IBIAS source's 13 nA and the divider at low R.
     - minor
     - Table redone
     - iq at tt: 3.56 uA against 6 uA
   * - 9
     - The pair's inversion charge kicks VREF through its 100 kOhm on the
       rising edge.
     - minor
     - REF pin excursion printed; 1.5 pF on REF inside the core, which
       matches the capacitance on FB
     - loadstep vref_kick_mv: 23.4 mV at ff_hot (34 mV on the schematic
       before the capacitor)
   * - 10
     - Dropout arithmetic used 1.48 V instead of 1.376 V.
     - minor
     - Numbers corrected
     - dropout: 144 mV at ss_cold, GATE at 0.046 V there
   * - 11
     - The boost_bias_off fault must kill the dip (PMOS) booster.
     - minor
     - Fault table names the PMOS device
     - boost_bias_off returns the PMOS device's filter resistor to VIN; the
       model row fails with it (row 24)
   * - 12
     - On a falling VIN step both boosters stay off and VOUT follows VIN down.
     - minor (stretch row)
     - None within the specified booster; recorded
     - linestep: 352 mV at worst, ss_cold, 10 mA (stretch row, listed)
   * - 13
     - With EN low an opened IBIAS diode lets the pin rise to about 21 V.
     - minor
     - The diode stays on the pin; NB is switched off it and clamped to VSS,
       PB clamped to VIN
     - enable bench, EN low for 20 us, every corner: the IBIAS pin at
       0.62 V at most (ss_cold) while EN is low
   * - 14
     - The forced-boost run could not be built: TAIL was no port of the core.
     - blocks 2
     - TAIL test port on kildo_core and the fixture kildo_ldo_tail
     - stability's forced cases run on the fixture at every corner
   * - 15
     - A 50 us load step with a 1 ns step over the whole run takes 50,000
       steps.
     - minor
     - The deck's step is 1 ns only for the 500 ns after each edge (see 21)
       and 10 ns elsewhere
     - loadstep with the baseline on the extracted core: 12 s at ss_hot on
       one thread, 53 s with 1 ns over the whole run
   * - 16
     - pm_boost forced the dip booster's cap only at 10 mA, though the dip
       booster also fires at 100 uA after the falling load edge.
     - stability at 100 uA
     - pm_boost forces both caps at 100 uA. The case held: with 4 pF and no
       series resistor the dip cap forced at 100 uA left 16 deg at tt; the
       fix is that of 17.
     - stability at 100 uA, 100 pF: the lower of the two forced cases is
       pm_boost, 39.1 deg at ff_hot
   * - 17
     - Change made in the first cut: a 3.5 kOhm res_high_po in series with
       the Miller capacitor, which the plan did not have. It moves the
       undershoot's Cc path by about 27 ns of RC.
     - compensation change
     - Kept, because without it the rise booster's cap needed for a 300 mV
       overshoot leaves 16 deg with the tail forced; now 2.5 kOhm (see 23).
       The first cut's review (18 to 26) worked through it.
     - pm_boost and undershoot at every corner, as above
   * - 18
     - Booster onset: at ss_hot the dip 26 ns into the edge was the
       baseline's; the sink reached 2 uA 17.6 ns after the edge (budget 5 ns),
       and the rise side was slower still.
     - undershoot and overshoot margins
     - Separate fold nodes, resistors and sinks for the two boosters; XRISE
       three replica units wide (0.3 uA of rest); on the drawn core eight
       rise limit units. A third XLIMITP finger met the 270 mV target but
       left 16 deg of pm_boost at a crossing and was taken out (design notes,
       Margin and mismatch, Drawn core)
     - booster: 9.2 to 17.8 uA 20 ns into a 150 mV fall; loadstep at ss_hot:
       dip 236 mV at 26 ns against the baseline's 236 mV, 172 mV against
       326 mV at 50 ns; undershoot 277.8 mV and overshoot 232.0 mV at worst,
       so the undershoot misses the 270 mV target
   * - 19
     - Missing wire loads on the fast nodes.
     - undershoot, overshoot
     - Estimated wire loads on the schematic until the core was drawn; now
       the extraction's 1,255 fF of wiring
     - every row on the extracted core (pex of kildo_core)
   * - 20
     - Fold mirror mismatch: sigma of the overshoot 15 to 17 mV with 10
       samples, mean plus 3 sigma about 310 mV at ff_hot.
     - overshoot on real parts
     - The rise path's small devices sized for matching (design notes,
       Margin and mismatch); project rows with 30 fixed-seed samples at every
       corner
     - undershoot_mismatch 287.4 mV and overshoot_mismatch 259.5 mV mean plus
       3 sigma, both at ss_hot (at most 300 mV); sigma of the overshoot 7.6 to
       8.7 mV
   * - 21
     - The 10 ns time step read the undershoot 3 mV low.
     - undershoot read low
     - At most 1 ns for the 500 ns after each edge in loadstep, linestep and
       enable, set by breakpoints, and 10 ns elsewhere; 1 ns over the whole
       run in booster
     - the ss_hot loadstep deck of e07b86d run with the window, with 1 ns and
       with 0.2 ns over the whole run: undershoot 268.795, 268.795 and
       268.909 mV, overshoot 231.944, 231.944 and 231.973 mV
   * - 22
     - The MIM generator stops at 30 um a side, so Cc must be an array, and
       nine units extract more than one large device.
     - blocks drawing Cc
     - Cc written in the schematic as the nine 20.7 um units that are drawn
     - LVS of kildo_core: 59 devices and 10 ports match; pm_boost 39.1 deg on
       the extraction; fault miller_cap_small caught by phase_margin
       (17.6 deg)
   * - 23
     - Rz width w = 1 um is not one that the kit draws.
     - blocks LVS
     - w = 1.41 um, l = 10 um: 2.5 kOhm, the zero near 8 MHz
     - LVS match; pm_boost and loadstep as above
   * - 24
     - boost_bias_off as planned cannot be built: any other bias node turns
       XDIP hard on.
     - the model stage's planted fault
     - XRP returned to VIN instead of REPP
     - the fault's run of model_undershoot_limit fails as it must; on a copy
       with the patch the model dips by 417.9 mV at ss_hot and the transistors
       by 427.5 mV (``signoff sim signoff/kildo.toml model``, a083134)
   * - 25
     - The netlist does not load on the kit's binned ngspice library.
     - integration
     - The IP is specified on the kit's continuous models; the README gives
       the ``.lib`` line
     - ``make sim`` on a clean clone; the README and the datasheet give the
       ``.lib`` line
   * - 26
     - The load step into 0 pF overshoots by 310 mV at tt.
     - none binding
     - Stretch rows of the project's own
     - undershoot_0pf 239.3 mV, overshoot_0pf 334.8 mV at ss_hot (missed,
       listed)
   * - 27
     - Gate over-stress on enable: at ff_cold, VIN 1.95 V, the filter
       capacitors lifted GP to 2.60 V and BP to 2.79 V over a FOLD near 0 V
       for 2.9 us on every enable.
     - reliability, every enable
     - GP, BP and SP held at VIN and GN at VSS while EN is low or VOUT is
       below an NMOS threshold, released by a delay of about 35 us once VOUT
       is up; project row stress_enable at 1.96 V
     - enable bench, every corner, every MOS device listed: stress_enable
       1.9594 V at ff_hot 10m (met)
   * - 28
     - No current limit: a short on VOUT drew 153.8 mA at ff_cold, 116.1 mA
       at tt and 76.7 mA at ss_hot through a pass device strapped for 10 mA.
     - reliability; blocks drawing the pass device
     - A 0.42 um sense finger in the pass array into a res_high_po string;
       kildo_protect's trip device turns on a PMOS mirror that pulls GATE up
       (design notes, Protection); project rows current_limit and
       short_circuit
     - short bench, every corner: limit 32.5 to 47.9 mA, short
       26.2 to 36.2 mA; fault limit_resistor_short fails
       short_circuit at every corner
   * - 29
     - Overshoot below about 10 pF: the same step gives 334.8 mV at 0 pF,
       291.7 mV at 10 pF, 265.0 mV at 30 pF and 232.0 mV at 100 pF at ss_hot.
     - a user with a small load sees over 300 mV
     - None in this stage; the datasheet (Protection, Load capacitance)
       gives the overshoot against load capacitance
     - ``signoff sim signoff/kildo.toml loadstep --corner ss_hot,ff_hot
       --at cload=0,10p,30p,100p`` at 6dcc860: 335.4, 292.6, 265.8 and
       232.6 mV at ss_hot; overshoot_0pf 335.5 mV (stretch, listed)
   * - 30
     - With EN low the pass device's leakage held VOUT at 127 mV into
       12 kOhm at ff_hot, and at 1.24 V unloaded.
     - the off state of the domain
     - XDISCHARGE, 4/0.5 um, from VOUT to VSS, driven by EN inverted
     - enable bench with no load and 100 uA, every corner: vout_off_mv
       7.6 mV at worst (ff_hot, no load)
   * - 31
     - A hold to the replicas cannot hold: REPN and REPP are one-way nodes,
       so when EN falls at 10 mA XCN drags GN to about -0.6 V and nothing
       lifts it, and a plain RC delay is not reset by a short EN-low pulse.
     - blocks stress_enable at ff corners
     - Hold switches to the rails gated by EN itself; the delay only
       releases them, and EN low empties it at once
     - enable bench with EN falling at 10 mA and a 1 us EN-low pulse:
       stress_enable as in row 27; enable_pulse_settling 0.016 % at worst
   * - 32
     - stress_v has no margin at ff corners: the disabled pass device holds
       all of VIN 1.95 V, and the solver's tolerance is about 2 mV.
     - the row would flake
     - Row judged at 1.96 V, the rating plus 10 mV of solver tolerance
     - known-answer cases stress_rated (a device at exactly 1.95 V) and
       stress_over (1.97 V) in ``tests/run_tests.tcl``
   * - 33
     - Over-stress in a short with EN high: the short's step drags GN about
       0.6 V below VSS and lifts GP above VIN on release, with no EN-driven
       hold to act.
     - breaks the stress rule in a bench that had none
     - The short bench prints stress_v under the row stress_short; clamps
       and a fast detector (row 43)
     - short bench, every corner: stress_short 2.0885 V at ff_cold (missed,
       listed with four attempts, see row 43)
   * - 34
     - The start of a short is not limited: Cc drags GATE to about 0 V while
       the dip booster drives the pull-down at about 80 uA.
     - short_peak and the time above 50 mA
     - Pull-up of 100 uA at ff_cold and 55 uA at tt at full overdrive, its
       slope held below 400 uS; short_ma read from 5 us into the short; the
       booster held within nanoseconds of a short (row 43)
     - short bench: peak 101 to 151 mA, 0.10 to 0.22 us above
       50 mA (stretch row short_over, met)
   * - 35
     - The sensed ratio moves with the drain voltages, so a trip set near the
       15 mA row would add dropout and leak into GATE at 10 mA.
     - dropout, load regulation
     - Trip set by the 50 mA row and the sense finger's mismatch; a
       200 kOhm shunt holds the mirror off below the trip; a cascode holds
       the finger's drain near VOUT (row 45)
     - dropout, every corner: 144.2 mV at worst (ss_cold), 101.4 mV at
       ff_hot, where the limit no longer acts
   * - 36
     - The stress list covered the booster, kildo_protect and the pass device
       only; with every device checked, the amplifier's XDISABLE reached
       2.002 V at tt and XPULLUP 2.048 V at ss_hot in the short.
     - stress rows judged on part of the circuit
     - ``benches/stress_devices.tcl`` types out every MOS device of the
       regulator (83) from the block netlists; ``tests/stress_list.tcl``
       regenerates it and names a dropped device; stress.meas prints
       stress_over_ns and stress_longest_ns
     - enable, start-up and short benches, every corner, on the full list:
       stress_enable 1.9594 V, stress_startup 1.9504 V (met), stress_short
       2.0885 V (listed)
   * - 37
     - The regression had no room: two clean-clone runs of ``.ci/run`` took
       29 min 21 s and 32 min 56 s.
     - blocks the macro stage's configurations
     - dc and dropout sweep only where their figures can lie; the mismatch
       rows' load step without the baseline; the 1 ns step only near edges;
       faults given more cores (design notes, Benches)
     - ``.ci/run`` on a clean clone: 24 min 31 s at fed4ab4, 37 min 48 s at
       445e500 with the configuration of row 45 (listed)
   * - 40
     - The sense finger sets the short's spread: ten samples at ff_cold gave
       a mean of 42.1 mA with a sigma of 3.1 mA, so mean plus 3 sigma was
       51.5 mA.
     - short_circuit on real parts
     - DC short deck ``benches/short_dc.spice``; rows short_circuit_mismatch
       and current_limit_mismatch with 30 fixed-seed samples at every corner;
       the limit folded back in a short (row 45)
     - short_dc, every corner, 30 samples: short mean + 3 sigma 43.9 mA at
       worst (ff_cold), limit mean - 3 sigma 27.1 mA at worst (ff_hot)
   * - 43
     - The short's over-stress lasted microseconds: at ff_cold REPN stayed
       below VSS for 1.9 us until the 18 nA detector fired, with XREPBIASN at
       2.34 V.
     - stress_short
     - NMOS clamps from VIN on NB for REPN and GP, a clamp on GATE fed only
       while VOUT is low, and XDETSHORT, which fires the hold within
       nanoseconds
     - short bench, every corner: 2.0885 V at ff_cold, the worst device
       7.4 ns above 1.96 V (from 2.343 V and 1879 ns); the release's 1 ns
       step through the filter capacitors is what remains (listed)
   * - 44
     - After a short is released the booster stays held until the delay has
       run again, so a load step in that window meets the unboosted
       regulator.
     - minor, no row
     - Stated in the datasheet's Protection section
     - short bench, every corner: VOUT back within 1% 9.0 to 12.8 us
       after release, and the hold lets go 21.6 to 26.0 us after it
   * - 45
     - At ff with high-resistance poly the limit acted at 10 mA: dropout
       351.3 mV, VOUT 1.1287 V at mean - 3 sigma.
     - dropout, VOUT
     - FB-gated cascode on the sense finger; foldback
     - kildo_passives, 30 samples: 113.4 mV, 1.1869 V
   * - 46
     - A load step within 50 us of EN rising or the VIN ramp starting meets
       the booster still held and dips as the baseline does.
     - undershoot
     - Stated under the datasheet's Electrical characteristics table
     - A run outside CI
