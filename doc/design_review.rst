Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan added cases C1 to C4. Each row gives the failing case, its severity, the fix, and the test or run that covers it. The last column says whether that run has been made on the present netlists.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - The OTA's dominant pole and the rectifier charging CH made two integrators in the track loop, with under 1 degree of margin on a full-scale edge at fast_hot.
     - high
     - The OTA drives a diode-connected PMOS mirrored onto CH, so CH is the only integrator, and ``out`` is switched to the OTA only in read.
     - ``pd_loop`` at 15 nA, 100 nA, 1 uA, the full-scale edge current and read, at every corner, and ``pd_error`` at 800 mV (both run in CI). ``pd_loop`` meets 45 degrees at every point since D4 was fixed (see C4).
   * - R2
     - CH reset to vss made track start far below the input at full drive, so a 1 MeV event read 15 to 144 mV and an empty trigger read as an event.
     - high
     - In reset and idle, CH is tied to the detector input with the rectifier off.
     - ``pd_error`` with 8 mV, 800 mV and an empty trigger, track starting 350 ns into the pulse (runs in CI). With the single-integrator loop of R1, a reset to vss planted by hand no longer reads high: the loop charges CH up to the input without overshoot, and ``pd_error`` gave 1.48 mV at fast_hot with it.
   * - R3
     - The charge gain is Q/Cf with no trim, so the MIM's absolute spread moves the full-scale peak from 715 to 903 mV.
     - high
     - The corner function row allows 15% and the typical row 5%. The measured spread is not symmetric (about 13% low at slow_cold and 3% high at fast_hot before centring), so the typical gain is centred about 2% high rather than 1% low.
     - ``channel`` at every corner, ``gain_error_pct`` (runs in CI).
   * - R4
     - With a small Cpz, R1's current noise reached the input through Cpz/Cf and the total exceeded 1500 electrons at fast_hot.
     - high
     - Cpz is at least eight times Cf in high gain, with C1 about 11 pF.
     - ``noise`` with contributions by instance (runs in CI).
   * - R5
     - OTA3's white noise is integrated over its whole bandwidth, and R3 adds (1 + G3) kT/C3.
     - high
     - OTA3 has at most 4 nV/sqrt(Hz) and only the bandwidth its stage needs, and C3 is at least 20 pF.
     - ``noise``, with OTA3 and R3 listed separately (runs in CI).
   * - R6
     - Rf, the fold-node sink and a 34:1 bias mirror would fill the amplifier's noise line several times over.
     - medium
     - The sink is degenerated, every bias gate is filtered by at least 1 Mohm and 5 pF, and Rf is 5.4 Mohm.
     - ``noise`` at fast_hot, with Rf, the sink and its mirror listed (runs in CI).
   * - R7
     - Rpz carried the amplifier's DC level into the shaper at a gain near -0.45, dropping the baseline below the peak detector's range at fast_hot.
     - medium
     - A 20 us discharge halves that gain. vref now also follows a replica of the amplifier's idle level (D1), so the baseline is 0.38 to 0.40 V at every corner and crossing, and the peak detector takes it up to 110% of full scale.
     - ``pulse`` prints ``baseline_v`` at every corner (runs in CI), and at the crossings in ``doc/crossings.md``.
   * - R8
     - Stage 1 slewed on the amplifier's edge, bending the full-scale peak by 1.3 to 2.5%.
     - medium
     - The amplifier's rise is linear at about 150 ns in both gains, and stage 1 carries the 60 uA charge rate.
     - ``linearity`` at every corner (runs in CI). The ``model`` bench runs amplifier and shaper at 1% and 100% of low-gain full scale and holds the difference of their peaks per charge to 0.3% in the row ``peak_ratio`` at every corner (runs in CI).
   * - R9
     - ``valid`` rose with read while ``out`` still slewed from the OTA's rail.
     - medium
     - ``valid`` rises on the ninth cycle of read, and benches take ``out`` at the end of ``valid``.
     - ``channel`` takes ``out`` at the end of ``valid`` (runs in CI). ``logic`` checks on every cycle that ``valid`` rises on the ninth cycle of read and falls with it (runs in CI). A scratch co-simulation of the sequencer showed ``valid`` rising 400 ns after ``read``.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - C1
     - With an OTA offset that makes track settle below the input, reset leaves CH at the baseline, the rectifier can't discharge it, and read adds the offset, so an empty trigger or a 1 MeV event reads high by the offset.
     - high
     - As reset ends, a 28 fF capacitor steps CH about 23 mV below the input, more than any offset, so track always starts by charging and stores the offset. The phase sequence is unchanged.
     - ``pd_error`` over 16 mismatch samples at each corner, with an empty trigger and an 8 mV pulse (runs in CI). A scratch run with a series offset of +8 and -8 mV in the OTA gave an empty-trigger error of 1.67 and 1.08 mV. The planted fault ``pd_kick_inverted`` (CH stepped up instead of down) reads 23 mV and is caught.
   * - C2
     - Signed error figures let a negative error of any size pass a maximum.
     - medium
     - Every error, residual and return figure is a magnitude, and the largest over amplitudes, gains and samples is reported. Return is the largest deviation from 5 us after the peak on.
     - ``tests/test_measure.py`` (runs in CI).
   * - C3
     - Full-scale events closer than the amplifier's 20 us recovery pile up at its output, which runs out of range at slow_cold from the third event on.
     - medium
     - The shortest sustained spacing of full-scale events must be stated and held, with a pulse train bench at that spacing.
     - ``pulse_train`` at the stated 30 us spacing, slow_cold (runs in CI, see D7). A scratch run of the amplifier at slow_cold with four full-scale low-gain events 6 us apart had taken ``out`` from 0.639 V to 0.375, 0.167, 0.034 and 0.002 V, so the third and fourth events clipped.
   * - C4
     - A 1 MeV event drives at most about 23 nA into CH, where the rectifier's pole is lower than at the 100 nA design point, so track stability was shown only above the current of the smallest event.
     - medium
     - The diode pole and the loop crossing are designed for the 1 MeV current, and ``pd_loop`` adds a 15 nA point under the same 45 degree limit.
     - Met since D4 was fixed. ``pd_loop`` has the 15 nA point and gives 60.5 to 67.1 degrees there at the three corners on the extracted layout, and 49.2 at ``ss_low``.

Findings of the review of the landed channel
--------------------------------------------

The landed channel was read as a designer would and run at the crossings of the specification's ranges. ``ss_low`` is ss with low passives at 1.7 V and -20 C, and ``ff_high`` is ff with high passives at 1.7 V and 70 C. The crossing runs are listed in ``doc/crossings.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - D1
     - INL reached 1.40% at ``ss_low`` and 1.24% at fast_hot with 1.7 V and -20 C. Stage 2 hit a floor on the full-scale pulse at slow_cold, OTA3 slewed and its summing node left vref by 120 mV, and two input pairs were within 20 to 42 mV of triode at fast_hot.
     - high
     - OTA3 has a 200 uA source at lower saturation voltage, and all three OTAs have wider drivers and loads with lower gate levels. vref is a weighted sum of a PTAT branch and a replica of the amplifier's idle level, which cancels the level that Rpz carries into the shaper, so the baseline stays between 0.38 and 0.40 V everywhere. Stage 2 idles near 2.9 vref.
     - ``pulse`` prints ``headroom_mv`` at 110% of full scale in both gains, held by the project row ``shaper_headroom`` (at least 100 mV) at the three corners and by ``shaper_headroom_passives`` in ``signoff/epihold_passives.toml`` at ``ss_low`` and ``ff_high``. ``linearity`` at the crossings is in ``doc/crossings.md``: 0.097% at ``ss_low``, 0.152% at fast_hot with 1.7 V and -20 C, 0.507% at fast_hot with 1.7 V (from 1.40, 1.24 and 0.85%), and at most 0.08% elsewhere. ``inl_low_gain_passives`` holds INL at the passive crossings (all run in CI).
   * - D2
     - Peaking time reached 1.647 us at ``ff_high`` and 0.909 us at ``ss_low``, a spread of 1.81 to 1 against the window's 1.78 to 1.
     - high
     - The part that did not follow R times C was the transistor corner's poly CD in the 0.69 um wide res_high_po (3.2% more resistance at ff than at ss). The timing resistors are now 2 um wide, which leaves about 1.1%, and every timing resistor was scaled by 0.967 to centre the window. The kit's R and C spread and the resistors' temperature coefficient alone give about 1.76 to 1, so the margin left at the passive crossings is a few nanoseconds.
     - ``pulse`` at every crossing (``doc/crossings.md``): 0.911 us at ``ss_low`` and 1.583 us at ``ff_high``, 1.557 us at slow_cold with 70 C. The project row ``peaking_time_passives`` holds ``ss_low`` and ``ff_high`` (runs in CI).
   * - D3
     - The held-peak error passed because a 6 mV lag at the end of track and a 4 to 8 mV step at the start of read cancelled, both from the input pairs' gate charge on CH.
     - high
     - The four input pairs are 40/0.5 um instead of 40/1 um, which cuts the charge they trade with CH. Without mismatch the full-scale lag and step were -2.2/+2.3 mV at typical, -2.5/+1.7 at slow_cold and -2.8/+3.2 at fast_hot on the schematic (``signoff sim signoff/epihold.toml pd_error --corner C --samples 0``, before the layout), and at most -3.0/+2.1 mV on the extracted cell at the crossings (``doc/crossings.md``). Over mismatch both spread by about 5 mV, which is the OTA's offset that the two phases cancel by design. The drawn layout runs the hold node's tracks between vss and vdd tracks, because a switched line beside hold stepped CH by 18 mV in the first extraction.
     - ``pd_error`` prints ``lag_mv`` and ``read_step_mv`` beside ``error_mv``, on the extracted layout in both configurations (runs in CI) A fourth unit in the nfet pair's tail once brought the cancellation back at -27/+26 mV at ``ss_low``, seen in those split figures, and a fifth unit in each fold source removed it (``doc/failures/pd-top-of-range.rst``).
   * - D4
     - Track-loop phase margin at 15 nA of rectifier current is under 45 degrees.
     - high
     - Fixed at the seventh recorded attempt (``doc/failures/pd-loop-margin-fourth.rst`` to ``-seventh.rst``). Shorter pairs, a smaller diode node and a shorter floor plan gave at most 25 degrees on the drawn cell, and a lead resistor beside CH tripled the tracking time constant. A lead from an inverted copy of the diode current onto CH met the margin, but the copy returns its charge from CH while the OTA turns the rectifier off after a peak, which raised the held-peak error past 3 mV at ``ss_low``. A common-gate buffer now keeps the OTA's output node off the diode pole, so a smaller lead suffices.
     - ``pd_loop`` on the extracted layout (runs in CI): 67.1, 65.5 and 60.5 degrees at 15 nA at typical, slow_cold and fast_hot, 49.2 at ``ss_low`` and 72.7 at ``ff_high``, and at least 57.9 degrees at every supply and temperature crossing (``doc/crossings.md``).
   * - D5
     - A 1 mV step on vdd read as about 470,000 electrons, because the input device's source was vdd and the detector returned to vss.
     - high
     - The amplifier has the pin ``vdd_input``, which is the input device's source and well and the detector's return, and every bench returns the detector to it. The amplifier's output then follows ``vdd_input``, so stage 1 takes it differentially against copies of its networks fed from ``vdd_input``. A 1 mV step now reads at most 661 electrons on ``vdd`` and 4,735 on the worst pin (from 470,000 and 37,000). Three attempts are recorded in ``doc/failures/csa-supply-step-floor.rst``. The third, a cascoded input device with a buffered stage-1 reference, reached 3,160 electrons but took the noise row over 1500 at two crossings and was reverted. What is left is the amplifier's own charge on Cf and its 85 ns closed-loop delay against the copy network.
     - ``supply_step`` takes the shaper output against vss for a 1 mV step with a 20 ns edge on each supply pin, held by the project row ``supply_rejection`` (at most 1500 electrons), which is listed in ``signoff/pending``.
   * - D6
     - Two bias sinks of the amplifier were in triode at every corner, and its PMOS load was 36 mV from triode at slow_cold.
     - medium
     - The load reference sink is lifted by a follower, the cascode bias sink copies the follower sink without degeneration, and the load has a longer shift resistor and twice the width. The sinks keep at least 0.23 V and the load at least 0.14 V at every corner and crossing run.
     - ``csa_op`` with the project rows ``csa_bias_margin`` and ``csa_load_margin`` (runs in CI), and at the crossings in ``doc/crossings.md``.
   * - D7
     - Closely spaced full-scale events piled up at the amplifier's output, and nothing stated or held the shortest spacing.
     - medium
     - At slow_cold, trains of six full-scale events held the last event within 0.04% of the first at 30 us and within 0.87% at 20 us, with the amplifier's output down to 0.25 and 0.16 V. The shortest sustained spacing is stated as 30 us.
     - ``pulse_train`` at 30 us with the project row ``pulse_train`` at slow_cold (runs in CI).
   * - D8
     - ``pd_error`` chose its baseline, peaking time and full scale from the supply, which is wrong at a crossing.
     - low
     - The peaking time and full scale come from the corner's resistor and MIM parameters, so the bench is right at a crossing. The baseline first came from the bench's vref, but the shaper's baseline no longer follows vref since D1 (0.38 to 0.40 V everywhere), so the bench takes it as 0.39 V. A top case peaks at 110% of the corner's full scale.
     - ``pd_error`` at the crossings, once without mismatch (``doc/crossings.md``). With 16 samples at ``ss_low`` the top case read 3.64 mV. A fourth unit in the nfet pair's tail, with a fifth in each fold source, brought it to 1.85 mV (``signoff sim crossings/crossings.toml pd_error --corner ss_low --samples 16``, extracted).
   * - D9
     - The amplifier's bias filters take milliseconds after power-up, and nothing showed the channel working after a supply ramp.
     - medium
     - Full function (the amplifier's output within 1 mV of its idle level and the supply currents within 1% of final) comes 3.0 ms after a 10 us supply ramp at typical, 3.7 ms at slow_cold and 2.4 ms at fast_hot. The bench holds the bias generator and the amplifier, not the shaper's load on vref.
     - ``make powerup`` (outside CI), figures in the README.

Findings of the review of the built specification
-------------------------------------------------

The built channel was cloned afresh and run from its README, and the peak detector's netlist, layout and ``pd_error`` waveforms on the extracted netlist were read, with the noise contributions and the crossing table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - E1
     - On a fresh clone, ``make sim`` and the README's bench command stopped at once, because the models configuration takes the peak detector's GDS and nothing had drawn it.
     - high
     - Every make target that simulates builds the sequencer and the layout first. ``make bench BENCH=... CORNER=...`` runs one bench at one corner, and the README names it instead of the bare ``signoff sim`` command. ``make datasheet`` stops at once with the command to run first when no full run exists.
     - The README's commands on a fresh clone with an empty HOME (``make sim``, ``make bench``, ``make layout``, ``make layout-png``, ``make logic``, ``make powerup`` and ``make datasheet``, with ``make records`` and ``make crossings`` stopped after their first simulations). ``make sim`` printed held peaks of 801.93 and 800.57 mV.
   * - E2
     - The track loop has 20.4, 20.1 and 16.2 degrees at 15 nA on the extracted layout and 7.3 at ``ss_low``. In the transient, hold approaches the input without visible ringing, so the margin is not yet an error, but the row is binding.
     - high
     - Fixed. The forward-path zero comes from an inverted copy of the diode current, with a MIM onto CH, and a common-gate buffer between the OTA and the diode node halves the node that the zero must cover, so the charge that the copy returns after a peak stays small (``doc/failures/pd-loop-margin-seventh.rst``). ``pd_loop`` now prints ``track_overshoot_mv``, the overshoot of hold over the input after a 1 mV step on the 15 nA slope.
     - ``pd_loop`` on the extracted layout (runs in CI): at least 59.5 degrees at the three corners and 49.2 at ``ss_low``, and ``track_overshoot_mv`` of 0.010, 0.007 and 0.061 mV at typical, slow_cold and fast_hot (from 0.34, 0.29 and 0.41). ``held_peak_error`` over 16 samples is 1.41, 1.44 and 1.71 mV and 2.38 at ``ss_low`` (from 1.74, 1.55, 2.26 and 1.85), with the lag and read step printed apart.
   * - E3
     - A trigger that was already high when ``reset_n`` was released started an event.
     - medium
     - The two synchroniser flops and the edge-detect flop are set in reset, so a trigger that is high at the first sample reads as a level. An event needs a later rising edge.
     - ``logic``: a trigger held high through the release at eight offsets against the clock, and one raised between the release and the first sample at five offsets, must start nothing, and the next rise exactly one event. The bench prints 0 failures on the RTL and 1251 on the earlier RTL, and the early-valid fault is still caught. ``flow`` gives 37.66 ns of setup and 0.08 ns of hold slack with no violations (both run in CI).
   * - E4
     - The shaper's noise lines sum to more than the whole front end's, so ENC at 0 pF is about 1150 electrons, and the noise row keeps under 10 electrons of margin at two crossings.
     - high
     - Partly fixed. Stage 2 runs at half its impedance with twice OTA2's input current, taken from OTA3 (788 to 626 electrons at typical). A larger step at the amplifier's output did not fit at fast_hot (N1). The stretch row stays listed after three recorded attempts (``doc/failures/noise-stretch-attempts.rst``).
     - ``noise`` at the corners (runs in CI), which now also prints ``enc_zero_pf_e`` and ``enc_slope_e_per_pf``: 1290, 1209 and 1359 electrons at typical, slow_cold and fast_hot, and 1000, 976 and 1007 with no detector capacitance (``signoff run signoff/epihold.toml``). At the crossings (``make crossings``, ``doc/crossings.md``) 1400 at slow_cold with 70 C and 1402 at ``ff_high``, from 1491 and 1493.
   * - E5
     - INL, return, peaking time and headroom have thin margins at the crossings.
     - medium
     - The crossings were run again with both supply pins named at each supply crossing, and they must not shrink in a later change of the shaper. After the noise and supply-step work, peaking time and headroom at ``ss_low`` and ``ff_high`` keep their margins, and return at fast_hot with 1.7 V is 0.70% against 0.66% before (N1).
     - ``make crossings`` (``doc/crossings.md``): INL 0.51% and return 0.66% at fast_hot with 1.7 V, peaking time 0.911 us and headroom 105.7 mV at ``ss_low``, as before. ``signoff/epihold_passives.toml`` holds INL, peaking time and headroom at ``ss_low`` and ``ff_high`` (runs in CI).
   * - E6
     - The sequencer's trace testbench sat among the scripts.
     - low
     - It is ``benches/logic/sequencer_trace_tb.sv`` beside the other logic benches, and the datasheet script reads it there.
     - ``tests/test_datasheet.py`` runs the trace from its new place and checks the phase lengths (runs in CI).

Findings of the review of the noise and modes plan
--------------------------------------------------

The plan for the test input, the polarity pin and a 1000-electron channel was reviewed before the work started. The findings on the amplifier's idle level, its step and the noise budget were taken up here. F1, F3, G4 and the polarity-1 halves of G2 and G3 belong to the test input, the polarity pin and the overload circuit, which are not built yet. N1 and N2 were found while the step and the idle level were tried.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - F2
     - The output idles at the input's level, so a larger step runs into the follower's floor at slow_cold, where the input's level is lowest.
     - high
     - Not kept. A level shift that placed the idle level at the top of node B's range, set by a copy loop from replicas of the output stage and the input device, was built and removed again (N2, ``doc/failures/csa-idle-level-shift.rst``). The step stays at 0.30 V (N1). The 30 us train holds it within 1% at the three corners (0.20, 0.06 and 0.60%), and misses at four crossings with 1.7 V (README, ``signoff/pending``).
     - ``pulse_train`` at slow_cold (runs in CI) and ``csa_op`` at the corners, which now prints ``idle_out_v`` and ``idle_in_v``.
   * - F4
     - The 1000-electron budget did not close, and power was already near its cap.
     - medium
     - Stage 2's noise was cut with current taken from OTA3, and the follower sink went from 150 to 135 uA to bring power under 2.95 mW. The fold sink's degeneration was not raised, because the fold node already sets the bottom of node B's range at fast_hot (N1).
     - ``channel`` power and ``noise`` at the corners (run in CI). The stretch row is not met after three recorded attempts (``doc/failures/noise-stretch-attempts.rst``).
   * - F5
     - With an idle shift, a low-gain capacitor parked on ``out`` would carry the shift onto the input at a change to low gain.
     - medium
     - With no shift the plate stays parked on ``out``, which is at the input's level. The shifted version parked it on the shifted node, and the gain change bench read 0.004% of full scale there too.
     - ``gain_change`` (runs in CI, own row at most 1%): half of low-gain full scale 5 us after a change from high to low gain against the same event before the change. It also prints ``change_glitch_pct``, the shaper's disturbance from the change itself, below the baseline for a few microseconds, with no trigger: 2.3 to 8.0% of full scale at the three corners, 55 us after a full-scale high-gain event, and more if the change comes sooner.
   * - G1
     - The step must be sized from the largest excursion in range, the 30 us train at slow_cold, not from 110% alone.
     - high
     - The step stays at 0.30 V, because N1 allows no more at fast_hot.
     - ``pulse_train`` at slow_cold (runs in CI).
   * - G2
     - A simple follower as the level shift moves the wrong way with the corner.
     - high
     - The copy loop that was built followed both replicas and held the idle level within 2 mV of its target wherever the shift was positive, but it was removed (F2).
     - ``doc/failures/csa-idle-level-shift.rst``.
   * - G3
     - Rpz carries the amplifier's idle level into stage 1, and vref's compensation followed the old idle.
     - medium
     - The idle level is the old one, so vref's compensation from the input device's replica still applies. vref's filter capacitor grew from 40 to 240 pF for the supply step, and vref now settles with a time constant of 1.2 ms after power-up.
     - ``pulse`` over 16 samples at slow_cold and fast_hot (``doc/crossings.md``) gives the baseline's spread.
   * - G5
     - With a larger step, stage 1's gain falls and stages 2 and 3 stay, and the follower's edge current grows with Cpz/Cf.
     - medium
     - Cpz and Cf are unchanged with the step. Stage 2's noise was cut first (see E4), and the follower keeps 135 uA for the low-gain edge, since 115 uA slewed at slow_cold (N2).
     - ``pulse``, ``peak_ratio`` and ``return_to_baseline`` (run in CI).
   * - N1
     - Node B's range at fast_hot is 0.37 V, from the NMOS cascode's edge above the fold node (1.03 V, one PTAT drop above the fold sink's 0.6 V degeneration) to the PMOS cascode's edge. A 0.41 V step compressed the high-gain full-scale pulse by 8% there and left a 0.8% tail, and at fast_hot with 1.7 V the present step is compressed by about 5% in high gain.
     - high
     - Not fixed. The step stays at 0.30 V (``doc/failures/csa-step-fast-hot-floor.rst``). A fold bias whose drop does not rise with temperature, and wider cascodes, are needed before the step can grow.
     - ``pulse`` at fast_hot with 1.7 V (``doc/crossings.md``), where return is 0.70% against 0.66% before, because the follower's lower current takes a few millivolts of node B's room. ``pulse_train`` at the crossings (table in the README): 2.13% at fast_hot with 1.7 V and 2.18% at ``ff_high``, listed in ``signoff/pending``.
   * - N2
     - With the output idling near the top of node B's range, the PMOS cascode's lost output resistance lowers the loop gain on small signals, and the peak ratio went to 0.31% at slow_cold and 0.50% at fast_hot against 0.3%.
     - high
     - The level shift was removed (F2).
     - ``model`` at the corners (runs in CI): ``peak_ratio`` 0.067, 0.161 and 0.183% on the final netlists.

Findings of a reading of the user documents
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - U1
     - The datasheet omitted ``out``'s 2 pF load, the peak detector's own noise, the gain-change step's growth with the last event, and 30 us misses at 1.7 V.
     - medium
     - Stated in documents only.
     - ``gain_change`` in CI gives the range.
