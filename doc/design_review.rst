Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. A second reading of the plan added four cases (R11 to R14), and a review of
the first transistor landing and of its repairs added R15 to R28. A review of the second landing
(logic, model and every corner) found R29 to R44, and a review of the third landing (the oscillator's
repairs, CI's cuts and the slip-checked lock rule) found R45 to R57. A review of the fourth
landing (the drawn core in every bench, the quadrature's third attempt and the loop's start) found
R58 to R69, and later repairs R70 to R74. Each row gives the failing case,
its severity, the fix taken into the plan or the reason for none, and the run that covers it. A row
that waits names its entry in ``signoff/pending``, and a run marked *not built yet* stands there until
it exists.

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
     - The flow constrains fdiv to 6.5 ns with 0.25 ns of setup uncertainty.
     - Row ``flow_setup_slack`` (bench ``flow``).
   * - R14
     - A loop stuck 300 ppm slow counts 4094 or 4095 a window and stays locked while it slips cycles.
     - moderate
     - After lock, a slip drops it. Since R53 a slip is a reference cycle in which the sampled fdiv
       count does not advance by exactly one (the accumulated-count rule it replaced is gone).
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
     - ``loop`` bench lock rows; ``vco_tuning`` opening step (``make vco-tuning``; CI leaves both
       openings out, since no row reads them).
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
   * - R33
     - The spur bench holds the oscillator still, feeds ideal separate supplies and replaces the
       divider by sources, so its figure is the pump's ripple alone; 24 mV of 125 MHz supply ripple at
       fast would reach -40 dBc through the oscillator's pushing.
     - serious
     - Waits until the specification stands: the loop bench prints the spur from the oscillator's
       phase folded at 8 ns with a supply of stated impedance, and the datasheet states the ripple
       allowed.
     - ``loop-spur`` in ``signoff/pending``.
   * - R34
     - About 1 mA of varactor current at 6 GHz flows along the control route.
     - moderate
     - A 1.0 pF cap_cmim on vctrl inside vco_core returns it locally; the filter's C3 gave up the same
       1.0 pF. The tuning bench reads 6.2 to 8.0 mV at 6 GHz on vctrl, against 8.3 to 10.5 mV without it.
     - ``vco_tuning`` ``vctrl_2f_mv``; the loop run at a 2 ps step is not run yet.
   * - R35
     - The kit's length and width spreads (2 nm and 4 nm a device, not scaled by area) set the CK-to-DQS
       match at 0.13 um, so the second attempt gave 6.40 degrees at 3 sigma at slow against 4.
     - serious (row missed)
     - Third attempt: div2_quad's clock pairs at 4u/0.26u behind 75 fF couplings (0.74 of the tank's
       swing at their gates, the tank load kept at 22.8 to 24.4 fF against its 25 fF), quad2cmos's
       pair and inverter at 0.26 um and its output PMOS at 26u/0.35u, and outbuf's second stage at
       0.26 um. 3.29, 3.74 and 2.95 degrees at typical, slow and fast (30 samples each, quadrature
       runs of 24 December 2026 07:29 to 07:35 UTC). CK's duty cycle rose to 57.4 % at typical and
       58.8 % at slow, which no row holds (``output-duty`` in ``signoff/pending``).
     - ``quadrature`` with 30 samples at every corner (row ``quadrature_error``).
   * - R36
     - The ten transistor cycles at typical counted only 23 to 26, so ratios 20, 21, 22, 25, 27 and 28
       ran on transistors only in the open-loop divider bench.
     - moderate
     - The cycles bench drives a fixed ratio sequence (20 28 21 27 22 26 23 25 24 24, each short ratio
       ahead of its long partner) through the co-simulation in place of the modulator, prints the
       ratios seen and stops when one of 20 to 28 is missing. Every corner saw all nine with no count
       error and the right correction sign (cycles runs of 24 December 2026, 06:02 to 06:44 UTC).
     - ``cycles`` ``count_errors``, ``ratio_min``, ``ratio_max`` and ``ratios_seen`` at every corner;
       ``tests/test_ratio_sequence.py``.
   * - R37
     - The lock figure was a mean over the last 32 cycles of a tail still decaying with about
       0.8 us, and the 560 ps start was stated, not checked.
     - moderate
     - The loop bench prints its start error and refuses one under 500 ps, and fits the error's
       tail over the run's second half (12.13 ps final value, 0.549 us, loop run of 24 December 2026
       05:56 to 07:10 UTC).
     - ``loop`` ``start_phase_error_ps``, ``phase_error_final_ps``, ``phase_error_tau_us``;
       ``tests/test_loop_comparison.py``, ``tests/test_measure.py``.
   * - R38
     - The step comparison was dominated by the oscillator's own settling after the preset, which
       the model did not have, and it passed only with a gain read from two runs 1.1 mV apart.
     - serious
     - Both start from the same state: the kept start runs again for 200 ns with the pump idle, and
       its drift against an ideal 3.000 GHz clock reaches the model unfitted as a disturbance. The gain
       comes from the tuning line through runs at least 20 mV apart. The main run does not start from
       the drift run's node state, because each run holds its start nodes for its own operating point
       and a tank taken mid-swing would start with hundreds of mA in the coil. See R51.
     - ``loop`` ``step_mismatch_pct`` (row ``model_agreement``).
   * - R39
     - Spread-off jitter at slow keeps 4 % margin (1.436 ps against 1.5), and the detector, divider,
       retiming flop and reference buffer are not sources at all. The pump's share comes from its
       on-time, and the detector's reset pulse is 653 ps at slow.
     - serious
     - Waits until the specification stands: a reset pulse near 200 ps at every corner and the
       detector, divider, retiming flop, reference buffer and output path measured as named sources.
       Until then the reference and output floors stand at their budget shares.
     - ``model`` jitter rows; ``model-floors`` in ``signoff/pending``.
   * - R40
     - The Kvco count's chord between the 0.45 V and 0.65 V taps is 14.5 % steeper than the slope at
       the lock point at fast, so the code comes out about three steps low and peaking reaches 1.33 dB.
     - moderate
     - The count walks to the two taps that bracket the lock point (R72).
     - ``model`` peaking at every corner; the ``loop_gain`` rows at 125 C.
   * - R41
     - A loop railed 1.6 counts a window off was declared locked three times before cal_fail, because
       ACQUIRE judged only each window's count and the slip rule ran only once locked.
     - serious
     - Lock is declared only after two good windows with no slip through them. The accumulated
       count that first did this was replaced by the per-cycle phase rule of R53.
     - ``logic`` case ``railed_1p5_counts`` (a loop 1.5 counts a window off must never show locked).
   * - R42
     - Cutting the Gray bus, the resets and spread_en removes every timing bound across the clock
       crossing, the merged fdiv reset fails recovery unbuffered, and the library's corners are 1.08 V
       and 1.32 V.
     - moderate
     - flow/taffrail_ctrl.sdc bounds every crossing and rst_n with ``set_max_delay
       -ignore_clock_latency`` and ``set_false_path -hold``, bounds the Gray bus to the D pins of its
       first sampling flops (3 ns, from fdiv), gives the reference 55 % high with 0.8 ns more
       uncertainty on its rise-to-fall paths, times the released resets for recovery and removal,
       which the flow buffers, and derates every cell and net by 5 %. The notes name the slow library
       (1.08 V, 125 C) and the fast one (1.32 V, -40 C) as the specification's ends.
     - Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack`` (bench ``flow``).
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
   * - R45
     - The temperature-hold figure covers a calibration at -40 C or 125 C run at the other end or at
       25 C, never a calibration at 25 C run at either end. A 25 C calibration picks another code,
       and the drift is not monotonic in every case, so the row could pass while a real case fails.
     - moderate
     - Waits for the fourth temperature attempt: ``hold_margin_v`` takes all six cases.
     - ``vco_tuning`` ``hold_margin_v`` (row ``temperature_hold``, pending).
   * - R46
     - A tail made flat in temperature falls to 0.81 times typical current at slow, where the derated
       start fails, and the centring pair of attempts 2 and 3 lowered every band 93 to 163 MHz, so no
       code reached 3.000 GHz at fast and 125 C and the settle run at slow missed (59.97 ps).
     - serious (row missed)
     - Waits until the specification stands. The fourth attempt is the centring loop with a fourth
       bank bit (a 26 MHz band step), a pair of about 130u, the coil near 2.0 nH and a calibration
       that counts each band's margin around the preset.
     - ``temperature_hold`` at every corner, ``settle`` at slow, ``startup_derated_ns``.
   * - R47
     - The pairs had 73 and 147 fingers and the varactors 107, and the bank's switches and
       capacitors were three different devices, so the core could not be drawn symmetric and its
       binary ratio depended on wiring.
     - serious
     - Pairs of 72 and 148 fingers, varactors of 108, and a bank of one 8.17 um cap_cmim pair and one
       14-finger switch repeated 1, 2 and 4 times. Band, phase-noise, supply-hold and derated-start
       rows stay met at every corner (``doc/notes/vco.md``, Results).
     - ``vco_tuning`` and ``vco_noise`` at every corner; LVS of the drawn core (``signoff/vco_core.toml``,
       clean, with the layout fault ``tests/faults/layout_bank_cap_open.patch`` caught).
   * - R48
     - 0.5 Ohm of tank trunk a side takes the tank's Q from 9.4 to about 7.8, which a
       capacitance-only extraction cannot see, and the drawing adds more than the schematic's 30 fF.
     - serious
     - The schematic carries the drawing budget: 50 fF of wiring on each tank node and a 0.2 Ohm lead
       a side between the core's tank ports and the coil model, in spice/vco.spice for every bench.
       The extra capacitance moved the slow corner's lock point onto the varactors' steepest slope
       (-471 MHz/V) and spread-off jitter to 1.52 ps, so the coil went from 2.35 to 2.31 nH.
       The drawn core (``layout/vco_core.tcl``) has TopMetal2 trunks 11.5 um wide and 140.6 um long,
       0.13 Ohm a side counted by hand and carried as rlead, but about 500 fF of extracted wiring on
       each tank node, most of it in the pairs' fingers. Every band fell 6 to 10 %, so the coil went
       to 2.0 nH. The Metal3 and Metal5 buses between the trunks and the rows' ends are not simulated
       (``signoff/pending``, core-branch-resistance).
     - ``vco_noise`` and ``vco_tuning`` at every corner on the extracted core; the counted trunk
       resistance (``doc/notes/vco.md``, Layout).
   * - R49
     - The varactors' gate resistors (1.5 kOhm) make 11.6 % of the phase noise at typical and 25.6 %
       at slow.
     - moderate
     - Not taken. Below the gate node's corner (about 4.5 pF, 24 MHz at 1.5 kOhm) the gate sees the
       resistor's whole noise voltage, so the share grows with R. Scaled from the noise runs (a
       calculation), 15 kOhm gives -108.8 to -109.2 dBc/Hz at typical and -106.1 to -106.7 at slow,
       and a trial at 15 kOhm stopped the noise bench, whose 40 ns search cannot wait for the
       gates' 70 ns settling. Only a resistor near 1 MOhm would put the corner well below 1 MHz.
     - ``vco_noise`` shares at every corner.
   * - R50
     - The tail keeps only 0.41 to 0.44 V across it at 1.2 V and moves 37 %/V with the supply, and no
       bench counts supply noise (34 nV/rtHz at 1 MHz would cost about 2 dB at fast).
     - moderate
     - Waits until the specification stands: a supply-noise line at a stated density on the noise
       bench, and the supply noise and ripple the IP tolerates in the datasheet.
     - ``vco_noise`` supply share; ``supply-noise`` in ``signoff/pending``.
   * - R51
     - On the recorded errors the step mismatch fell as the model's pump current rose (22.5 % at 0.9
       times, 18.5 % at 1.0, 15.4 % at 1.1), because the oscillator ran about 2800 ppm off 3.000 GHz
       over the first cycle after the preset, which the model did not have.
     - serious (row missed)
     - The same start as R38 gives 16.17 % (loop run of 24 December 2026 05:56 to 07:10 UTC, before
       the core's resizing), inside the row. The comparison still does not tell a wrong gain: the
       same errors read 20.00 % at 0.9 times and 13.10 % at 1.1 times. The transistors close the
       error faster than the model in the first 30 cycles, and the pump's charge rang after the start
       in the cycles run (1.6 times its settled charge over ten cycles), which the pump-idle drift
       cannot carry. The pump's output is to be probed in the loop bench next. The CI run of
       2ffa127 (band 4) read 14.07 %, and 17.64 and 11.29 % at 0.9 and 1.1 times; the CI run of
       d573356 on the extracted core (band 5) 11.33 %, and 15.07 and 8.60 %.
     - ``tests/test_loop_comparison.py`` (discrimination, a listed miss); ``model-discrimination`` in
       ``signoff/pending``.
   * - R52
     - The logic bench's fits hold a pump table, reset pulses and the filter's C3 typed into
       ``scripts/fit_corner.py`` from notes, and the model notes describe an older C3.
     - moderate
     - Waits for the datasheet's landing: the generator takes every value from block simulations at
       the corner through the model bench's own functions.
     - The fits regenerated by the committed script; ``fits-from-simulation`` in ``signoff/pending``.
   * - R53
     - Loops railed 0.82 counts a window high or low are declared locked, because ACQUIRE allows one
       count of accumulated error over two windows. In LOCKED the sum never resets, so one slip of a
       reference period is tolerated and never reported.
     - serious
     - Lock is judged on phase. The fdiv count, sampled on the reference's falling edge, must advance
       by exactly one every reference cycle, so a phase error past half a period is a slip. Lock needs
       two windows within 2 counts of 4096 with no slip, one slip loses it, and every slip while the
       clock is in service is counted in STATUS. Sampling the detector's UP and DN with a delayed
       reference was weighed and not taken (``doc/notes/logic.md``, Choice of phase detector).
     - ``logic`` cases railed_0p02pct_high, railed_0p02pct_low, railed_0p03pct_high,
       railed_0p03pct_low and slow_slip_0p05_counts; the slip fault
       (``tests/faults/ctrl_lock_slip.patch``) against railed_1p5_counts.
   * - R54
     - From LOCKED a loss of lock returns to BIAS and reruns the band search with the loop open, so the
       clock leaves its frequency for about 565 us with nothing but a falling level to show it.
     - serious
     - STATUS holds a sticky lock_lost (write 1 to clear) and a saturating 8-bit slip count, and
       CTRL.auto_restart resets to 0. At 0 a loss goes to RELOCK, where the loop stays closed on its
       band and code and lock is judged again in place until the controller writes restart. At 1 the
       sequence restarts as a failed lock. A stopped fdiv and a band search that finds no code still
       end in FAILED with the loop preset in both settings.
     - ``logic`` cases lock_lost_hold and lock_lost_restart; the smoke bench
       (``tests/test_ctrl_smoke.py``).
   * - R55
     - With a lock detector that never drops, ``cold_to_hot`` printed no failure with vctrl at 0.2999 V
       and the loop 23,555 ppm off, because the cases check only where lock is lost.
     - moderate
     - In every locked cycle cold_to_hot and hot_to_cold require vctrl inside 0.3 to 0.8 V (past an
       edge by no more than one detector pulse of half a period) and the frequency error over the
       last window within 2 counts, and once vctrl reaches an edge of the window lock must drop
       before the open-loop phase, from the fits, has moved one whole reference period. Both stay
       listed misses, because the loop cannot hold lock over temperature (``temperature_hold`` in
       ``signoff/pending``).
     - ``tests/test_logic_bench.py`` applies ``tests/faults/ctrl_lock_never_drops.patch`` to a copy
       of the logic, under which both cases fail, while the design fails neither.
   * - R56
     - 28 flops run on the reference's falling edge, which the stock library does not have, and the
       notes still plan cut paths on the Gray bus and the resets.
     - moderate
     - As R42. The falling-edge flops take ref_clk through an inverter cloned beside each, and the
       flow times their half-cycle paths with that insertion delay. The Gray-to-binary conversion
       is a four-level prefix tree, since a chain of 13 XORs missed the 3.6 ns low phase. The notes'
       cut paths are gone.
     - Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack`` (bench ``flow``).
   * - R57
     - A clean-clone run took 83.1 minutes and 327 CPU-minutes loaded (69.6 minutes and 287 idle), and
       a machine of two cores would not finish within CI's limit. The corner benches ran up to 19
       simulators at once on 8 cores.
     - moderate
     - A bench starts a further simulator only while the machine has a core free for it
       (taffrail/cores.py). CI runs the tuning bench without the switch's openings (the 2 ps deck
       and the lock run's 1 us), which no row reads. The pump faults aim at a copy of loop_bandwidth
       at typical and the slip fault at the logic bench's railed_1p5_counts case alone, so each
       reruns one short run. The cycles bench runs its first guess alone. Each bench's CPU time is
       recorded in ``doc/notes/ci.md``. Not met: the clean-clone run of d573356, with the drawn
       core's configuration beside the whole design's, took 87.8 minutes and 344.8 CPU-minutes
       (2ffa127: 90.7 and 311.5), and ``ci-cpu-time`` stays in ``signoff/pending``.
     - Wall and CPU time of ``.ci/run`` in ``doc/notes/ci.md``.
   * - R58
     - The quadrature row paired CK's rising edges with the strobe's rising edges only, and the
       test helper always gave the strobe 50 % duty. From the same 30 samples the falling edges
       give 7.40 degrees at 3 sigma at slow and 5.06 at typical.
     - serious (row missed)
     - The bench pairs both edges, prints phase_error_rise_deg, phase_error_fall_deg,
       duty_ck_pct and duty_dqs_pct, and phase_error_deg is the worse edge with its sign. The row
       now misses at every corner (5.61, 7.85 and 4.89 degrees) and stays pending with its three
       attempts. The fourth attempt (falling-edge devices at twice the minimum length, duty
       correction in each path) waits until the specification stands.
     - ``tests/test_quadrature.py`` (a known answer on each edge, CK at 55 % with the strobe at
       50 % and the reverse, garbled and missing waves); the quadrature row at every corner;
       ``taffrail:spec:quadrature_error`` in ``signoff/pending``.
   * - R59
     - The rising edge met its row on CI's seeds alone: seeds 20001 to 20030 at slow give 4.43
       degrees, and the last change of the third attempt was chosen against CI's seeds.
     - serious
     - Mismatch figures are judged on a second seed set and on 100 samples outside CI. At slow the
       second set gives 9.39 degrees on the worse edge and 100 samples give 7.34 (rising edge 3.43,
       its 95 % interval reaching 3.97). No size was changed.
     - ``make quadrature-seeds`` (scripts/quadrature_seeds.py, ``tests/test_quadrature_seeds.py``);
       ``doc/notes/output.md``, Second seed set and 100 samples.
   * - R60
     - At ss, wcs, -40 C and 1.14 V the output path gives no CK edge after 6 ns: the divider runs at
       1.5 GHz, but ck_cmos falls only to 0.43 V. Nothing recorded it.
     - serious
     - Recorded with every figure of both crossings. The mend comes with R61.
     - ``make quadrature-crossings``; ``crossings`` in ``signoff/pending``; ``doc/notes/output.md``,
       Crossings.
   * - R61
     - The CML blocks' constant-gm bias gives 13.04 uA a unit at the cold crossing and 32.29 uA at
       the hot one against 20.29 at typical, so the swings are too small cold and the driven pairs
       triode hot. The feedback divider fails at both crossings.
     - serious
     - Waits until the specification stands: a swing-referenced bias (a preset-divider tap forced
       across an rppd of the loads' type) for div23_cml, cml2cmos, div2_quad and quad2cmos.
     - ``make mmd-crossings``; ``crossings`` in ``signoff/pending``; ``doc/notes/divider.md``,
       Crossings.
   * - R62
     - CK and the strobe run at 57.4 to 58.8 % duty, outside the 48 to 52 % that a DRAM clock
       needs, because the inverters after ab switch at 0.524 V against its 0.453 V centre.
     - serious
     - Waits until the specification stands: every inverter after ab as a scaled copy of the
       self-bias inverter, and a slow duty-correction integrator in each path. The quadrature bench
       now prints both duties.
     - duty_ck_pct and duty_dqs_pct of the quadrature bench; ``output-duty`` in ``signoff/pending``.
   * - R63
     - The model comparison rested on a start where the pump delivered 2.0 to 2.8 times Icp times
       the error for four cycles, so the best fit followed the start, not the loop gain (11.33 %
       at the model's pump current, 15.07 and 8.60 % at 0.9 and 1.1 times).
     - serious (row not discriminating)
     - The cause was the start's operating point, which left vcp floating at 0.110 V and used pump
       code 16 where the run used 7, so the dump and replica nodes started about 390 mV from vcp.
       The operating point now holds vcp at the preset with the run's code (0.91 to 1.02 times in
       the short deck). The loop runs in lock from its presets for 25 reference cycles, and then
       the reference moves 560 ps earlier. The pump then delivers its charge (start_charge_ratio
       1.022), but the oscillator was still 172.9 ppm fast at the step, against the 20 ppm that a
       settled step needs, so the bench withholds step_mismatch_pct. Not met: the comparison still
       reads less at 1.1 times the pump current (8.67, 14.48 and 5.04 %), and
       ``model-discrimination``, ``taffrail:spec:model_agreement`` and
       ``taffrail:spec:lock_typical_phase`` (65.58 ps) stay in ``signoff/pending``.
     - ``make loop-start`` (benches/loop_start.py); ``tests/test_loop_comparison.py`` on
       ``tests/cases/loop_step_settled_extracted.txt`` (discrimination, a listed miss); the loop
       bench's settled_freq_ppm, settled_charge_pct and start_charge_ratio.
   * - R64
     - measure.py carried the 200 ns pump-idle drift run on at its last period's frequency, which
       added +78 ps at edge 50 and +356 ps at edge 224 that were never simulated.
     - moderate
     - The drift run is gone. The model starts from the same step as the transistors, taken from
       the settled error before the step.
     - As R63.
   * - R65
     - The start drifted about 200 ppm on the extracted core, and the model with that drift
       overshot 112 to 114 ps against 78 ps for the bare step.
     - moderate
     - C1 is moved so that the filter's charge, shared out at the end of the kept tuning run, sits
       where the tuning line puts 3.000 GHz, and the bench checks the oscillator's frequency over
       the four periods before the step. Not met: 172.9 ppm at the step, and the overshoot reads
       108.17 ps against the model's 80.03 ps (35 % apart, against 15 %). Starting the bias and tail
       from a 400 ns warm run gave +316.7 ppm, so the cause is not fully found.
     - overshoot_ps and model_overshoot_ps of the loop bench; the overshoot test on
       ``tests/cases/loop_step_settled_extracted.txt`` (a listed miss).
   * - R66
     - Over -40 to 125 C the bands keep only 31.4 MHz below 2.93 GHz at typical, 33.3 MHz at slow
       (both cold) and 29.8 MHz above 3.07 GHz at fast (hot), about 1 %, and the crossings row
       quoted an older core.
     - serious
     - Waits until the specification stands: a fourth bank bit with the coil re-centred, aiming at
       3 % at each end. The tuning bench prints the lowest f_min and highest f_max over its three
       temperatures, and the span that every temperature covers.
     - f_min_over_temperature_ghz, f_max_over_temperature_ghz, f_min_worst_temperature_ghz and
       f_max_worst_temperature_ghz of the tuning bench (``tests/test_tuning.py``);
       ``band-margin-temperature`` and ``crossings`` in ``signoff/pending``.
   * - R67
     - CI ran the same band sweep twice (vco_tuning and the core's core_tuning), the noise bench
       twice, and the pump reference's fault reran the model bench.
     - moderate
     - core_tuning runs each bank code at the control window's two ends on the extracted core
       (57.4, 58.5 and 51.5 % against the full sweep's 57.7, 58.9 and 51.7 %). The phase-noise row
       reads model.pn_1mhz_dbc, and the noise bench is left to ``make vco-noise``. The pump faults
       aim at the project's row pump_current_typical (bench pump_nominal).
     - Wall and CPU time of ``.ci/run`` and each bench's share in ``doc/notes/ci.md``;
       ``ci-cpu-time`` in ``signoff/pending`` until a recorded run is under 240 CPU-minutes.
   * - R68
     - The core's Metal5 drain bus (1.9 to 2.0 Ohm at a unit's far end) and Metal3 source rails
       (10.2 to 10.8 Ohm end to end) were missing from the records, the control input was given as
       about 1.7 pF where the extracted core measures 2.44 pF behind 270 Ohm, and C3 was listed as
       1.5 pF.
     - moderate
     - The records are corrected: ``core-branch-resistance`` with the hand estimate of 1 to 1.5 %
       of tank Q, the README and ``doc/notes/pump.md`` with the extracted control input, and C3 as
       drawn (0.505 pF, 0.605 pF with the wire load on vctrl). The typed 0.5 pF in
       scripts/fit_corner.py is in ``fits-from-simulation``.
     - None beyond the records.
   * - R69
     - R49 asked for 15 kOhm gate resistors on the varactors, but below the gate node's corner the
       gate noise voltage is sqrt(4kTR), so it grows with R. Scaled from the noise runs, 15 kOhm
       would carry 55 to 59 % of the noise at typical and about 3 dB more in all.
     - correction
     - 1.5 kOhm stays.
     - ``doc/notes/vco.md``, Gate resistors.
   * - R70
     - The pump ran during preset, so each Kvco count read 3.000 GHz and calibration clamped the
       pump code at 31.
     - serious
     - preset_en holds the detector's D pins low.
     - Bench ``preset_hold``; ``logic`` lock cases.
   * - R71
     - Magic's netlist of one instance a finger reads every band several per cent low, and the notes
       called the finger merge a speed-up.
     - moderate
     - The notes and README say to simulate the merged netlist and whose margins they give.
     - ``doc/notes/vco.md``, Layout.
   * - R72
     - Fast transistors at 1.26 V and 125 C lock at 0.54 V, where the curve is 1.25 times steeper
       than the chord between the 0.45 and 0.65 V taps; bandwidth 1.409 MHz.
     - serious
     - The Kvco count brackets the lock point.
     - Bench ``loop_gain`` at 125 C.
   * - R73
     - A KLayout space check found 19 places where a pair unit's or a bank switch's 0.76 um Metal3
       source and drain rails run 0.21 um apart, under the kit's 0.24 um beside lines wider than
       0.39 um (Mn.e); the kit's deck, which signoff runs, reports none.
     - serious
     - The drain rail starts 0.24 um above the source rail.
     - ``signoff/vco_core.toml`` (drc, lvs, the layout fault, core_band_overlap); the space check was
       run by hand and is not in CI (``doc/notes/vco.md``, Layout).
   * - R74
     - After R73 the settle bench read 50.58 ps at slow: the lock point passed the 0.45 V tap, and the
       divider stand-in's fixed 30 ps ramp was four times faster than the divider's fdiv, which moved the
       loop's static error by about 29 ps at the detector's input.
     - serious
     - The stand-in takes fdiv's rise time from the divider run at its corner.
     - Bench ``settle`` at every corner.
