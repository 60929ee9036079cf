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
     - ``pd_loop`` at 15 nA, 100 nA, 1 uA, the full-scale edge current and read, at every corner, and ``pd_error`` at 800 mV (both run in CI). ``pd_loop`` misses 45 degrees at 15 nA (see C4).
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
     - A 20 us discharge halves that gain, the baseline is 0.38 to 0.48 V, and the peak detector takes 0.35 to 1.35 V.
     - ``pulse`` prints ``baseline_v`` at every corner (runs in CI).
   * - R8
     - Stage 1 slewed on the amplifier's edge, bending the full-scale peak by 1.3 to 2.5%.
     - medium
     - The amplifier's rise is linear at about 150 ns in both gains, and stage 1 carries the 60 uA charge rate.
     - ``linearity`` at every corner (runs in CI). The 1% against 100% peak ratio is printed only by the shaper's own step bench, outside CI: 0.9982 at slow_cold and 1.0020 at fast_hot.
   * - R9
     - ``valid`` rose with read while ``out`` still slewed from the OTA's rail.
     - medium
     - ``valid`` rises on the ninth cycle of read, and benches take ``out`` at the end of ``valid``.
     - ``channel`` takes ``out`` at the end of ``valid`` (runs in CI). The logic bench that checks the delay is not built yet (pending). A scratch co-simulation of the sequencer showed ``valid`` rising 400 ns after ``read``.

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
     - Still open and listed. A scratch run of the amplifier at slow_cold with four full-scale low-gain events 6 us apart took ``out`` from 0.639 V to 0.375, 0.167, 0.034 and 0.002 V, so the third and fourth events clip, as the case says (bias 7.1 uA, Cpz 31 pF and Rpz 650 kohm as load). A 25 us decay and a 0.3 V floor allow sustained full-scale events about 45 us apart.
   * - C4
     - A 1 MeV event drives at most about 23 nA into CH, where the rectifier's pole is lower than at the 100 nA design point, so track stability was shown only above the current of the smallest event.
     - medium
     - The diode pole and the loop crossing are designed for the 1 MeV current, and ``pd_loop`` adds a 15 nA point under the same 45 degree limit.
     - Still open and listed. ``pd_loop`` has the 15 nA point and gives 26 to 34 degrees there over the corners, and at least 57 degrees from 100 nA up.
