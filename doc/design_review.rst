Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. A second reading of the plan added four cases (R11 to R14), and a review of
the first transistor landing and of its repairs added R15 to R28. A review of the second landing
(logic, model and every corner) found R29 to R44. The oscillator's, CI's, the lock detector's and the
logic cases' among them are in the table, and R33, R35 to R40 and R42 (the loop's spur, quadrature, the
cycles' ratios, the lock figures, model agreement, jitter, the Kvco count and the crossing constraints)
are not addressed yet. Each row gives
the failing case, its severity, the fix taken into the plan or the reason for none, and the run that
covers it. A run marked *not built yet* stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Kvco measured by pumping charge open-loop: at slow the pump node must reach about 1.2 V, the
       source leaves saturation and the chosen code comes out 1.5 to 2.6 times too high.
     - serious
     - No charge is pumped open-loop. Kvco is counted with vctrl held at two preset taps.
     - ``logic`` bench cases ``lock_typical_spread_off`` to ``lock_fast_spread_on`` (code within 1 of
       the fit's Kvco count); ``tests/test_model_calibrate.py``.
   * - R2
     - Pump current from the constant-gm bias goes as 1/(mu R^2): calibrated at 25 C it is 1.48 times
       high at 125 C and 0.48 at -40 C, so bandwidth leaves its row.
     - serious
     - ``icp_ref`` forces a preset tap across an rppd of R1's type, so Icp R1 is a resistor ratio
       times the supply. The code clamps and flags at its ends.
     - ``pump`` bench prints Icp with the code held at both temperature ends (``make pump``);
       ``logic`` bench cases ``cold_to_hot`` and ``hot_to_cold`` (listed misses, see R11); the
       planted fault ``icp_ref_wrong_resistor`` moves ``model.bandwidth_mhz`` to 0.28 MHz.
   * - R3
     - Holding Kvco Icp/C leaves crossover following R1 C, and a 4-bit code lets bandwidth move
       +34 % and -22 % with up to 1.5 dB peaking.
     - serious
     - Calibrate the product Icp R1 Kvco; 5-bit geometric code, about 4.5 % a step.
     - ``model`` bench prints bandwidth and peaking at the code one step either side at every
       corner (0.91 to 1.19 MHz, at most 1.36 dB, runs of 22 December).
   * - R4
     - 75 MHz bands with 30 % overlap and a 256-cycle count let the search keep a band that can't
       reach 2.985 GHz, and the restart repeats the same choice forever.
     - serious
     - 4096-cycle counts, search toward the spread's centre, check the chosen code and its neighbour
       at the 0.3 V and 0.8 V taps, cal_fail after three failed locks.
     - ``logic`` bench cases ``target_between_codes``, ``railed_0p1pct``, ``railed_0p075pct``,
       ``cal_impossible_8pct`` and ``fdiv_stopped``.
   * - R5
     - At each turn-around the loop overshoots by 136 to 169 ppm and with modulator noise the
       triangle error reaches 200 to 239 ppm at low bandwidth.
     - serious
     - Pre-emphasis of each turn-around (about 157 ppm, time constant R1 C1), error averaged over
       8 reference cycles.
     - RTL bench checks the pre-emphasis sequence; ``model`` bench prints ``triangle_error_ppm`` at
       every corner (44 to 49 ppm); ``tests/test_model_linear.py`` forces 0.6 and 1.4 MHz with and
       without pre-emphasis (93 and 64 ppm with it, 215 and 123 ppm without).
   * - R6
     - The whole transistor loop from a 500 ps error needs about 2 us, or 300,000 steps of about 450
       devices, estimated at 20 to 45 minutes.
     - serious
     - Band, code and vctrl are preset to lock values, the phase transient alone is run, and a 50 ns
       slice is timed before the bench's minutes are set.
     - ``loop`` bench at typical; the slice and the whole run are timed in ``doc/notes/loop.md``.
   * - R7
     - Spread on, the ramp holds about 130 ps of detector error, above the 50 ps lock rows.
     - moderate
     - Lock rows are judged spread off. Power, stated spread on, comes from the ten-cycle transistor
       run with the modulator running.
     - ``loop`` bench (spread off) and ``cycles`` bench (spread on, power).
   * - R8
     - Bypassing the modulator at an arbitrary top leaves up to 333 ps of phase step.
     - moderate
     - Spreading starts at a top with the modulator cleared and stops only at a top with the residual
       under 1/16 of a period.
     - RTL bench, stop cases (see R12); ``logic`` bench case ``spread_start_stop``.
   * - R9
     - A binary fdiv counter read across the clock boundary can return 0x1FF or 0x000 and restart a
       locked loop.
     - moderate
     - Gray-coded counter on fdiv, sampled by two flops on the reference's falling edge.
     - ``logic`` bench cases ``synchroniser_124mhz`` and ``synchroniser_126p08mhz``.
   * - R10
     - A 3-bit bank with 75 MHz bands leaves about 4 % for corner, supply and extraction drift.
     - moderate
     - Bands near 100 MHz aiming at 50 % overlap at the worst corner, with the switches' capacitance
       in the linear program and generous wire loads.
     - ``vco_tuning`` bench at every corner; linear program (``make vco-lp``).
   * - R11
     - Calibrated at -40 C and heated to 125 C with the code held, the coil's Q alone moves the
       frequency about 0.65 % (19 MHz) and the varactor threshold adds more, beyond the 17 MHz band
       margin. Every sign-off corner calibrates at its own temperature, so no row sees it.
     - serious
     - Drift with the code and vctrl held is measured by ``vco_tuning`` (``drift_mhz``). Recalibration
       or tracking belongs with the sequencer and the model.
     - ``vco_tuning`` figure ``drift_mhz``; ``logic`` bench cases ``cold_to_hot`` and ``hot_to_cold``,
       both listed misses: the loop loses lock after a full sweep (pending row
       temperature-recalibration).
   * - R12
     - The spread's stop condition can stay false: the residual's fraction is the same at every top,
       so a stop request can wait for ever.
     - moderate
     - On a stop request the last ramp adds a fraction that makes the sum of f whole, and the top
       cancels remaining whole cycles with one corrected ratio before the bypass.
     - RTL bench, stop requests at many times and dither seeds.
   * - R13
     - The modulator's fdiv domain is timed at 8 ns, yet ratio 20 at 2.985 GHz gives a 6.70 ns cycle.
     - moderate
     - The flow constrains fdiv to at most 6.5 ns less clock uncertainty.
     - Flow slack rows (not built yet).
   * - R14
     - A loop stuck 300 ppm slow counts 4094 or 4095 a window and stays locked while it slips cycles.
     - moderate
     - After lock, the accumulated difference between fdiv and reference counts drops lock when it
       moves by more than one.
     - ``logic`` bench case ``steady_300ppm``.
   * - R15
     - The oscillator's control input read 9.2 pF behind 0.82 kOhm (the gates' 4 pF coupling caps),
       which pulled the third pole to 1.2 MHz: 37 degrees of margin and 4 to 5.5 dB of peaking.
     - serious
     - The varactors' well is on vctrl and their gates are AC-coupled to the tank and held at vss
       through 1.5 kOhm, so vctrl carries about 1.7 pF behind 0.77 kOhm. R3 and C3 were re-chosen
       with that load (8 kOhm, 1.5 pF), which keeps the third pole 8 to 11 times above the crossover.
     - ac run of the control input (``doc/notes/vco.md``); behavioural stand-in carries the load;
       ``loop`` bench at typical; ``model`` bench peaking and third-pole ratio at every corner.
   * - R16
     - The tail copied bias_cgm 110 times through a 0.7 MHz filter, which put phase noise near
       -91 dBc/Hz at 1 MHz.
     - serious
     - The tail has its own 400 uA reference (mirror ratio 5.5) and a 300 kOhm, 100 pF gate filter
       (corner near 5 kHz) with a fast-settle switch across the resistor.
     - ``vco_noise`` with every device of the oscillator and its bias as a source.
   * - R17
     - After start the oscillator settled with a 370 ns time constant (within 100 ppm only after
       1.7 us), so the loop could not reach 50 ps in a 2 us run.
     - serious
     - While settle is high the gate is driven by the reference diode (0.46 kOhm). The tuning bench
       reads 109 to 148 ns to within 100 ppm, and -20 to -52 ppm at 200 ns, over the corners.
     - ``vco_tuning`` settling figure; ``loop`` bench lock rows.
   * - R18
     - The whole transistor deck found no operating point at the fast corner.
     - serious
     - The operating point is taken of the analog blocks alone, and every run holds every node of
       the deck at that state for its own operating point. The dividers take the state of a 40 ns
       warm run, because their start from zero kicked vbn and the tail current for about 300 ns.
     - ``cycles`` at every corner; the pump fault at every corner.
   * - R19
     - CK-to-strobe error of 17 degrees at 3 sigma against 4.
     - serious
     - The output path has a converter of its own, quad2cmos (resistor-loaded pairs into
       AC-coupled self-biased inverters): 4.8 to 6.4 degrees at 3 sigma. Still missed; div2_quad
       and the inverter's NMOS must improve.
     - ``quadrature`` row, 30 samples at every corner.
   * - R20
     - The oscillator followed the supply at -330 MHz/V and drifted -86 MHz from 25 to 125 C with
       code and vctrl held.
     - moderate
     - The vvar divider is gone with the well on vctrl, and supply pushing is -39 to -105 MHz/V.
       The temperature drift (-83 to -88 MHz hot) remains, mostly from the bias current's
       temperature coefficient (not fixed yet).
     - ``vco_tuning`` drift and pushing figures; ``logic`` bench cases ``cold_to_hot`` and
       ``hot_to_cold`` (listed misses).
   * - R21
     - The phase-noise and spur figures came from stale or simplified runs.
     - moderate
     - Phase noise at the lock point with every source; the spur bench measures its own corner's
       oscillator gain.
     - ``vco_noise`` and ``spur`` benches; runs recorded in ``doc/notes/``.
   * - R22
     - The jitter budget was spent before the model existed.
     - moderate
     - The model's linear noise budget with every source (``taffrail/model/linear.py``).
     - ``model`` bench jitter rows with each source's share.
   * - R23
     - With the loop bench added, CI takes about 90 minutes.
     - moderate
     - The loop bench runs beside the corner benches, its slice is timed outside CI, and the CI
       wall time is recorded at each landing.
     - Wall time of ``.ci/run`` in ``doc/notes/ci.md``.
   * - R24
     - A switch across the filter resistor alone cannot settle a quiet tail filter in 200 ns from
       bias_cgm's diode.
     - serious
     - The tail's own reference diode (0.46 kOhm) drives the gate while settle is high.
     - ``vco_tuning`` settling figure at every corner.
   * - R25
     - The tail bias path could not fit its 0.2 ps jitter share.
     - serious
     - Quieter reference and 5 kHz filter (R16); the tail's share comes from the model.
     - ``model`` bench jitter rows (the tail's share is printed beside them).
   * - R26
     - Calibration holds Icp R1 Kvco, so the filter resistors' jitter grows with Kvco squared.
     - serious
     - Not fixed: the gain in lock is -195 to -429 MHz/V over the corners. The model closes the
       budget at each corner's gain (1.44 ps at slow, where R1 and R3 give 0.75 ps).
     - ``model`` bench jitter rows at each corner's measured Kvco.
   * - R27
     - The transistor loop cannot start with the tail filter open (5 us recovery).
     - serious
     - The loop and cycles benches hold settle high (switch closed); the opening step is shown on
       the tuning bench.
     - ``loop`` bench lock rows; ``vco_tuning`` opening step.
   * - R28
     - With the well on vctrl the tuning sense reverses, so an unchanged loop has positive feedback.
     - moderate
     - The top level crosses up and down into the pump, the benches sign the oscillator's gain, and
       the gates' bias is vss itself, so there is no bias divider whose noise reaches the varactors.
     - ``cycles`` correction sign at every corner; the pump fault.
   * - R29
     - One calibration cannot hold lock from -40 to 125 C: with code and vctrl held the oscillator
       moves +40 and -86 MHz about 25 C (typical), more than a band keeps on either side.
     - serious
     - Not fixed yet. The tail's constant-gm current keeps the swing constant over temperature and
       corners. A near-zero-coefficient tail (a core of its own with rsil) cut the drift to 35 to 66 MHz
       peak to peak but left the fast corner 4 MHz above 3.07 GHz and the slow corner at 0.9 V of swing,
       so it was not taken. The slow centring loop (an auxiliary varactor on an integrator that holds
       vctrl at the 0.55 V tap, reset while settle is high) was built on a side branch
       (centring-loop, not kept in this repository) and not merged: with the 440u tail the slow corner no longer starts with its tank derated, and with
       a 572u tail hold_margin_v is +0.009, -0.015 and -0.500 V at typical, slow and fast but the settle
       bench at slow misses lock_corner_phase (59.97 ps). Rejected options and their figures are in
       ``doc/notes/vco.md``.
     - ``vco_tuning`` ``hold_margin_v`` (row ``temperature_hold``, pending) and the drift split at
       every corner; ``logic`` cases ``cold_to_hot`` and ``hot_to_cold`` (listed misses).
   * - R30
     - The tail filter's 20 um-finger thick-oxide gate cap made half the phase noise at fast through
       its channel resistance; the row kept 1.3 dB.
     - moderate
     - The cap is drawn in 2 um fingers (200 pF). The estimate is -111.95, -111.83 and -110.09 dBc/Hz
       at typical, slow and fast, with the cap at 0.6 to 8.6 %.
     - ``vco_noise`` at every corner, each source's share printed.
   * - R31
     - Gate tunnelling of the thin-oxide tail (3 to 4 nA) across the 300 kOhm filter resistor moves the
       oscillator 1 to 3 MHz after the settle switch opens.
     - moderate
     - The filter resistor is halved (150 kOhm) and its cap doubled; the reference's current doubled
       so the diode still settles the cap in about 50 ns. A thick-oxide tail was tried and left the
       NMOS mirror 0.235 V at slow, so it was not taken.
     - ``vco_tuning`` ``open_drift_2ps_ppm_per_us`` at every corner (row ``tail-gate-drift``, pending
       with its figure).
   * - R32
     - The start-up rule gm/G of 3 was read at balance, where the tail is in triode.
     - minor
     - A start run from a 20 mV kick with the tank's conductance derated 1.5 times replaces it: the
       swing reaches 90 % of its final value in 2.3, 7.8 and 1.1 ns (typical, slow, fast).
     - ``vco_tuning`` ``startup_derated_ns`` (row ``vco_startup_derated``).
   * - R34
     - About 1 mA of varactor current at 6 GHz flows along the control route.
     - moderate
     - A 1.0 pF cap_cmim on vctrl inside vco_core returns it locally; the filter's C3 gave up the same
       1.0 pF. The tuning bench reads 6.2 to 8.0 mV at 6 GHz on vctrl, against 8.3 to 10.5 mV without it.
     - ``vco_tuning`` ``vctrl_2f_mv``; the loop run at a 2 ps step is not run yet.
   * - R41
     - A loop railed 1.6 counts a window off was declared locked three times before cal_fail, because
       ACQUIRE judged only each window's count and the slip rule ran only once locked.
     - serious
     - The accumulated count of fdiv edges against reference cycles runs through the qualifying
       windows; lock is declared only after two good windows through which it stays within one, and
       a slip clears the run and restarts the sum.
     - ``logic`` case ``railed_1p5_counts`` (a loop 1.5 counts a window off must never show locked).
   * - R43
     - cal_impossible_3pct recorded no check, the temperature cases checked only the first lock,
       OVERRIDE's multiplexers sat after the output flops, and parameters wider than their counters
       were truncated without a word.
     - moderate
     - The 3 % case is now ``cal_bands_high_3pct``, which must lock in a band that holds the spread;
       a temperature case that loses lock must lose it with vctrl within 10 mV of the window's edge;
       band, icp and settle leave taffrail_ctrl from flops after the override multiplexers; the
       sequencer refuses at elaboration a parameter its counters cannot hold.
     - ``logic`` cases ``cal_bands_high_3pct``, ``cold_to_hot`` and ``hot_to_cold``;
       ``tests/test_ctrl_smoke.py`` (parameters at and past the counters' ends, the override's
       one-cycle latency).
   * - R44
     - CI had no room under its 120-minute limit (119.2 minutes loaded, 92.8 idle).
     - serious
     - The loop and cycles benches' tuning runs go three at a time, the model bench runs its
       independent decks side by side, and the swapped-pump fault is aimed at the model bench, which
       reads the pump's sense in its first half minute. Then, after a clean-clone run of 105.8 minutes:
       every bench but the loop runs its simulators at nice 10 so that the loop keeps its cores, the
       loop's first guess at typical lands its first round of tuning runs inside tolerance, the model
       bench's staircase runs as two transients side by side, the logic bench runs each case in a
       simulator of its own, four at a time, the quadrature samples take a 3.33 ps step, and the spur
       bench runs its spread-off and spread-on decks side by side.
     - Wall and CPU time of ``.ci/run`` in ``doc/notes/ci.md``.
