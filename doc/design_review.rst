===============================
ota_fc design review findings
===============================

1. Findings of the plan review
==============================

The plan of the project was reviewed before design work began, and its
findings R1 to R11 are tracked here against what the project has built.
Each finding is given with its failing case, its severity, the fix or the
reason for none, and the test or run that covers it. Where the part is not
built yet, the step that builds it is named, and the finding's test comes
with that step.

.. list-table:: Findings R1 to R11
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ac bench printed ``ugb_mhz`` at every trim code, so the 20 MHz row
       failed at codes 000 to 010 at ss_hot in every trimmable design.
     - high
     - The ac bench prints ``ugb_mhz`` once. Until the trim DAC exists it
       is the only setting (code 100).
       The other codes' bandwidth gets names that no row reads in step 4.
     - ``tests/test_benches.py::test_ac_prints_one_ugb_at_ss_hot``. The
       penalty case with 15 MHz at 000 and 23 MHz at 100 comes with the
       constraint table in step 3.
   * - R2
     - A 0.2 um nfet_01v8 had no model, and in a batch with alterparam the
       following candidates reported the wrong currents.
     - high
     - Every finger is held at 0.42 um or more and every pfet_01v8_lvt at
       L of 0.35 um or more. The seed lengthens a device that would be
       narrower, keeping W/L. The sizing reader refuses a size under a floor,
       off the 5 nm grid or not finite. Batch echoes, restarts and ranking
       by feasibility come with the optimisers in step 3.
     - ``tests/test_netlist.py::test_bad_size_fails``,
       ``tests/test_seed.py::test_every_size_keeps_its_floor`` and
       ``test_narrow_device_is_lengthened``. The batch case with a 0.2 um
       third candidate comes in step 3.
   * - R3
     - A trim DAC centred on 25 MHz at tt left ss_hot at 18.7 MHz at the
       power-up code.
     - high
     - Not built yet. N0 and the DAC unit become variables of the core's
       search in step 4. v1 was sized with its power-up bandwidth above the
       22 MHz guard at ss_hot after extraction.
     - The ac bench at ss_hot: 22.3 MHz after extraction in the sign-off
       run of section 6. The trim-sizing case comes in step 4.
   * - R4
     - The calibration measures through a reversed decoder and can still
       trim into the window.
     - high
     - Not built yet (step 4). The fault entry against spec:ugb is planned,
       and the entries against the trimmed rows wait for a run at the sized
       N0.
     - The pending rows ``plan:fault:trim_bits_ugb`` and
       ``plan:fault:trim_bits_trimmed``.
   * - R5
     - The slew bench had no DC path at INN, loaded 2.5 pF and stepped past
       the output ceiling.
     - high
     - Not built yet (step 2). The bench will be the row's own unity-gain
       buffer with 2 pF, stepped between 0.90 V and 1.15 V.
     - The pending rows ``ota_fc:spec:slew_rise`` and
       ``ota_fc:spec:slew_fall``.
   * - R6
     - The trim range came from square law, where gm grows with current to
       the power 0.78 to 0.87.
     - medium
     - Not built yet (step 4). The sizer will check all eight codes at every
       corner.
     - The trim-sizing report of step 4.
   * - R7
     - CI had no build step, so sign-off found no GDS.
     - high
     - ``make build`` writes the netlist and layout from the committed
       sizing, ``make test`` calls it, and no CI target runs a sizer.
     - ``tests/test_netlist.py::test_make_test_runs_no_sizer`` and the CI
       time printed by ``.ci/run``.
   * - R8
     - Step 8 read as an assignment gives (W/L)5 = 1.3 where step 3 needs
       about 38.
     - medium
     - ``amats.seed.folded_cascode`` keeps the larger of the source
       overdrive's W/L (step 3 in the reference's reading) and step 8.
     - ``tests/test_seed.py::test_step8_does_not_overwrite_the_source_overdrive``
       and ``test_step8_binds_when_it_is_larger``. The review's figure of
       38 +- 1 is a listed miss, ``test_r8_review_figure`` and the pending
       row ``plan:miss:r8_figure``. With the fitted K' of 52.9 uA/V^2 at
       L = 2 um, SR = 20 V/us and VDD = 1.8 V, step 3 gives 35.9.
   * - R9
     - The population budget was measured on a two-device netlist.
     - medium
     - Not built yet (step 3). Two-stage evaluation and a timed population
       on ota_fc come with the optimisers.
     - A timed population at one corner, written into the budget table in
       step 3.
   * - R10
     - A sign test on the saturation margin fails sound predictions near
       zero.
     - medium
     - Not built yet (step 2), when the seed model is compared with the
       operating point. The seed already reports VDS, Vdsat and the margin
       of every device.
     - The pytest pairs (-31, +35 mV) and (+300, +40 mV) in both orders,
       in step 2.
   * - R11
     - An area-only cost pushes offset and noise past the stretch rows.
     - medium
     - Not built yet (step 3). The v0 seed sizing sums to 817 um2 of W*L,
       over the 500 um2 stretch row, because the folding sources and
       cascodes are long for gain at ss_hot.
     - The offset and noise benches (step 2) and the sizer's report of area,
       offset and noise (step 3).

2. Cases of the second plan review
==================================

Two more cases were found by reading the plan. Each was checked with the
shortest simulation that shows it, on the v0 schematic netlist. The v0
figures below came from the review-case study of v0, which emulated the
trim codes by scaling IBIAS. v1 has no IBIAS pin, and its study
(``make study``, ``amats study temperature``) prints the bandwidth over
temperature only.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Case 1
     - A code trimmed once at 27 C leaves the 25 MHz +-10 % window at -40 C
       and 125 C, while both trim rows recalibrate at each corner and pass.
       The case holds for v0. At tt with IBIAS at 10 uA, the ac bench gives
       37.13 MHz at -40 C, 32.64 MHz at 27 C and 27.10 MHz at 125 C. The
       spread of 1.37 is wider than the window's 1.22, so a part set to
       25 MHz at 27 C reads 28.4 MHz cold and 20.8 MHz hot.
     - high
     - The bias of v1 comes from the constant-gm core of the revised plan,
       which was reviewed before it was built (section 5). ``make study``
       on v1 gives 26.21 MHz at -40 C, 26.54 MHz at 27 C and 26.21 MHz at
       125 C at tt and 1.8 V, a ratio of 1.013 against the window's 1.222.
       The held-code run of the trim bench comes with the trim DAC.
     - ``tests/test_benches.py::test_temperature_study_against_the_bench``
       and the pending row ``plan:spec:ugb_trim_held``.
   * - Case 2
     - The sizer judges the trim window at codes 000, 100 and 111 only, and
       can reject a design that some other code brings into the window.
       The case holds for v0. With the trim emulated by scaling IBIAS by
       (7 + code) / 11, tt gives 22.37 MHz at 000, 25.08 MHz at 001 and
       32.64 MHz at 100. Only code 001 lies within 25 MHz +-6 %, and it is
       not one of the three simulated codes. The same run shows that v0
       cannot reach the window at ff_cold (27.58 MHz at 000), so the trim
       sizing of step 4 must lower N0 or the core's bandwidth.
     - high
     - Not built yet. The constraint table of step 3 must judge the trim
       window at all eight codes, or interpolate between the three
       simulated codes and confirm the chosen code by simulation.
     - The pending row ``plan:case:trim_window_all_codes``.

3. Sign-off run of v0
=====================

The figures below come from the sign-off run of ``make test`` on the commit
that added this table (``signoff run signoff/ota_fc.toml``, written to
``build/signoff/ota_fc/spec/values.csv``). They are simulated on the
extracted layout, at the power-up code with no trim DAC drawn. The layout
adds 472 fF of wiring capacitance, which costs about 3 deg of phase margin
against the schematic.

.. list-table:: Binding rows after extraction
   :header-rows: 1

   * - Corner
     - dc_gain_db
     - ugb_mhz
     - pm_deg
     - idd_ua
   * - tt
     - 70.59
     - 31.57
     - 65.80
     - 129.07
   * - ss_cold
     - 68.91
     - 32.79
     - 68.04
     - 112.16
   * - ss_hot
     - 65.48
     - 23.91
     - 67.26
     - 116.73
   * - ff_cold
     - 70.81
     - 39.02
     - 65.02
     - 142.70
   * - ff_hot
     - 69.15
     - 28.46
     - 64.58
     - 146.20
   * - sf
     - 69.14
     - 31.50
     - 67.09
     - 128.91
   * - fs
     - 71.85
     - 31.52
     - 64.01
     - 129.22

4. Review of the landed v0
==========================

ota_fc v0 was examined after it landed (the plan's design review, Sec. 3,
findings V1 to V5). The failing cases below are those of that review and
of the repairs that followed it. v1 mends each of them or lists it as a
miss.

.. list-table:: Findings on v0
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - At ss_hot the buffer's gain was 59.4 dB at 1.05 V out and 48.3 dB
       at 1.15 V, where M7 had 10 mV of margin, inside the slew row's
       0.90 V to 1.15 V step. The seed put the ceiling at 1.055 V.
     - high
     - M5 and M7 are widened to W/L of 336 (M5 at L = 2 um, M7 at
       L = 1 um), so that VDSAT stays near 0.09 V at 125 C, and the VCP
       diode MB5 is sized to share the 0.47 V left at 1.62 V between them.
       The vector's input and output ranges (0.90 V to 1.15 V) are those
       of the benches.
     - The rows ``dc_gain_range`` (60 dB at 0.90 V and 1.15 V) and
       ``sat_margin``: 63.7 dB and 119 mV on M7 at ss_hot and 1.15 V after
       extraction (section 6).
   * - V2
     - The vector set a zero margin on the NMOS sources: +63 mV on
       M10/M11, +67 mV on M4/M5, +25 mV on M3 at 0.90 V input. I4/I3 was
       1.03 at ss_cold against 1.2.
     - high
     - Every device of the signal and bias paths keeps 100 mV of simulated
       VDS - VDSAT at both ends of the input range at every corner. I4/I3
       is set by whole finger counts (M4 : MB3 = 24 : 5 with MB2 twice MB1).
     - The ``sat_margin`` row, measured by ``amats.satmargin`` after the op
       bench: 111 mV worst (M8, ff_hot, 1.15 V).
       ``tests/test_satmargin.py`` holds the script against the operating
       point and against missing or garbled input.
   * - V3
     - The end dummies sat on their own diffusion islands with source and
       drain joined (36 Magic warnings), and the outer fingers still ended
       at a diffusion edge.
     - medium
     - Each end dummy is one more finger on the device's diffusion at the
       inner pitch, with gate, source and drain on the net of the column
       that it shares. This is the design's choice for every dummy
       (the plan, Sec. 3.1): the dummy is off at VGS = 0, and LVS drops
       it as a shorted device, so the schematic has no dummies. Magic still
       warns twice per device (54 warnings), for any transistor whose drain
       and source are one node.
     - The dummy tests of ``tests/test_layout_primitives.py``. The
       warnings follow from the plan's shorted dummies and gate nothing,
       so no pending row holds them.
   * - V4
     - Sign-off extracted capacitance only. About 7.5 Ohm of rail between
       M4 and M5 gave roughly 0.4 mV input-referred at 50 uA (a hand
       estimate).
     - medium
     - ``parasitics = "rc"``, every rail strapped on met2, M4 and M5 placed
       back to back on one VDD rail. ``amats rails`` runs an operating point
       of the rc netlist and refers the source-node differences of each
       matched pair to the input: 28.7 uV on M1/M2, 1.2 uV on M10/M11 and
       0.2 uV on M4/M5 (``make rails`` on the commit of section 6).
     - ``make rails`` in ``make test`` fails at 100 uV or more;
       ``tests/test_layout_ota.py`` holds its arithmetic. A second
       calculation of the drop is a listed miss,
       ``plan:miss:rails_second_calculation``.
   * - V5a
     - ``make seed`` crashed (a string where a path was expected).
     - medium
     - ``load_constants`` takes either.
     - ``tests/test_cli.py::test_seed_of_the_committed_vector``.
   * - V5b
     - The test that the committed netlist is current compared the file
       with itself, because ``make test`` rebuilt it first.
     - medium
     - ``make build`` writes ``build/cells/ota_fc.spice``, the sign-off's
       ``[[rebuilt]]`` holds the committed copy equal to it, and the test
       writes into a temporary folder.
     - The rebuilt check and
       ``tests/test_netlist.py::test_committed_netlist_is_current``.
   * - V5c
     - The cascode-width fault's comment said M9 goes into triode; it is
       M11.
     - low
     - The comment names M11 (VDS 87 mV against VDSAT 175 mV at tt) and
       the gain it leaves (45 dB at tt, 42 dB at ss_hot on the schematic).
     - The fault entry ``cascode_width_cut`` against ``spec:dc_gain``.
   * - V5d
     - Tests and the study typed limits again (45 to 90 deg against the
       60 deg row, an unexplained 6 % window).
     - low
     - ``amats.limits`` reads every bound from the limits file.
     - ``tests/test_limits.py`` and the bench tests.
   * - V5e
     - Every bad input ended in a traceback; per-device errors omitted the
       file.
     - low
     - One ``amats`` command with one error handler printing
       ``amats: FILE: message``.
     - ``tests/test_cli.py``.
   * - V5f
     - The decks named the kit's install path.
     - low
     - The decks carry no models or cells; ``signoff sim`` supplies them
       for a standalone run.
     - ``tests/test_netlist.py::test_no_committed_file_names_an_install_path``.

5. The constant-gm core as built
================================

The plan's core review (its Sec. 4, findings C1 to C5) is tracked below
against v1. The trim DAC is not built yet, so every figure is at the
power-up setting.

.. list-table:: Core findings against v1
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - State in v1
     - Covered by
   * - C1
     - Slew at code 000 against the window at code 000.
     - high
     - Not built yet. The slew bench comes in step 2 and the codes in
       step 4.
     - The pending rows ``ota_fc:spec:slew_rise`` and ``slew_fall``.
   * - C2
     - Supply current at ff_hot and code 111, and legs wider than the
       core's unit drifting over temperature.
     - high
     - MB0 and MB6 are four unit devices each of the core mirror's unit
       (2 um by 2 um pfet_01v8_lvt), the same as MRP1 and MRP2. Supply
       current at the power-up setting is 200.6 uA at ff_hot after
       extraction.
     - The ``supply_current`` row and
       ``tests/test_seed.py::test_fingers_keep_whole_number_ratios``.
   * - C3
     - Sizing corners miss the binding cases.
     - high
     - Not built yet (the sizer, step 3). v1 was tuned on all seven
       corners at 0.90 V, 0.95 V and 1.15 V.
     - The sign-off of section 6.
   * - C4
     - Trim step against the held drift.
     - medium
     - Not built yet (step 4). The held drift of v1 is small: 26.21 MHz,
       26.54 MHz and 26.21 MHz at -40 C, 27 C and 125 C at tt.
     - ``make study`` and the pending row ``plan:spec:ugb_trim_held``.
   * - C5
     - A stacked-diode cascode on the core left MR2 in triode.
     - medium
     - The core has no cascode. Its devices are held by ``sat_margin``:
       the least margin is never on a core device at any corner.
     - The ``sat_margin`` row.

6. Sign-off run of v1
=====================

The figures below come from ``bash .ci/run`` on a clean clone of commit
f4c1db7 with the shared lock beside it (``signoff run
signoff/ota_fc.toml``, written to ``build/signoff/ota_fc/spec/values.csv``,
and each op run's ``post.log`` for the device that holds the least margin).
They are simulated on the rc-extracted layout at the power-up setting. The
gain at 0.95 V is the ``dc_gain`` row; 0.90 V and 1.15 V are the
``dc_gain_range`` row. The run took 176 s on eight cores.

.. list-table:: Rows after extraction
   :header-rows: 1

   * - Corner
     - dc_gain_db 0.95 / 0.90 / 1.15 V
     - ugb_mhz
     - pm_deg
     - idd_ua
     - sat_margin_mv (device)
     - startup %
     - st mV
   * - tt
     - 70.87 / 70.83 / 70.39
     - 25.93
     - 66.51
     - 134.8
     - 152.4 (M10)
     - 0.006
     - 2.4
   * - ss_cold
     - 68.46 / 68.56 / 67.14
     - 21.92
     - 67.06
     - 93.9
     - 112.4 (M5)
     - 0.005
     - 1.5
   * - ss_hot
     - 69.38 / 69.55 / 63.67
     - 22.34
     - 65.81
     - 142.7
     - 119.0 (M7)
     - 0.012
     - 1.6
   * - ff_cold
     - 71.11 / 71.04 / 71.11
     - 30.46
     - 67.86
     - 139.3
     - 117.3 (M10)
     - 0.006
     - 3.5
   * - ff_hot
     - 71.50 / 71.12 / 71.80
     - 29.93
     - 64.86
     - 200.6
     - 111.5 (M8)
     - 0.010
     - 3.4
   * - sf
     - 69.87 / 69.86 / 69.40
     - 25.60
     - 66.29
     - 132.2
     - 136.0 (M5)
     - 0.013
     - 2.1
   * - fs
     - 71.85 / 71.79 / 71.30
     - 26.30
     - 66.50
     - 137.8
     - 138.0 (M3)
     - 0.001
     - 2.6

The margin column is the least of the two input levels. Extraction costs
about 6 deg of phase margin and 8 % of bandwidth against the schematic,
mostly from the drain junctions of the wide M7 and M9 on OUT, which the
schematic netlist does not model.

7. Review of the v1 change
==========================

The v1 change to the plan's seed model (overdrive inputs and the core sized
from gm), the bias network, the start-up and its bench, the saturation
check and the dummies was given to one fresh reviewer with only the
requirements and the plan. The reviewer worked by reading, hand
calculation and small ngspice runs on the schematic and extracted
netlists, at commit 6d867bd. Its failing cases are below.

.. list-table:: Findings on the v1 change
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With MST1 removed, the extracted layout still starts at every
       corner (0.001 % to 0.034 %); only the schematic stays dead, and only
       at ss_cold.
     - high
     - The fault entry is a listed miss, and a start-up fault that the
       layout does fail was added (F6). The core is not weakened to catch
       it.
     - ``plan:miss:startup_removed_fault`` and
       ``tests/test_benches.py::test_startup_bench_sees_a_dead_core``.
   * - F2
     - The first start-up bench held three copies of the block and took
       over 11 minutes a corner on the rc netlist, about 40 minutes for
       one bench on two cores.
     - high
     - One copy, the operating point as reference, a reset between the
       ramps, and the KLU solver for every run (13 s to 30 s a corner).
     - The CI time printed by ``.ci/run``.
   * - F3
     - Emulating trim code 111 (+14 % and +21 % bias) lowers M7's margin
       at ss_hot and 1.15 V to 106.7 mV and 100.1 mV; with the VCN leg
       scaled too, M8 at ff_hot falls to 66 mV. VSD5 rises 84 mV from
       ss_cold to ss_hot against 25 mV of M5's VDSAT.
     - medium
     - Open until the trim DAC (step 4). The trim step must hold the
       headroom at code 111, and a replica bias for VCP (a pfet_01v8 copy
       of M5 under an lvt diode at M7's density) is the reviewer's
       proposal.
     - The pending row ``plan:case:headroom_code_111``.
   * - F4
     - The seed takes its currents from sr_vus, while the simulator sets
       them from RS and MR1: I3 is 28.1 uA at ss_cold against the seed's
       40 uA. The reviewer's slew run gave 12.1 V/us rising and 11.3 V/us
       falling at ss_cold against the 10 V/us row and the plan's 11 V/us
       guard.
     - medium
     - Iref from RS and MR1's fitted gm/ID, with the slew rate as a
       prediction, when the seed is held against the operating point in
       step 2. The seed's comment now says that its currents are targets.
     - The pending row ``plan:case:seed_core_current``.
   * - F5
     - The seed against the operating point is not built, and would fail:
       gm of MR2 is predicted 2.95 times the simulated value at tt, M1's
       1.64 times, and the margins of M10 and M11 at ss_hot lie outside
       the plan's 100 mV band. The seed's comment claimed the simulated
       bandwidth above the vector's.
     - medium
     - The comparison comes in step 2 (``amats check-seed``). The comment
       now gives the simulated and the vector's bandwidth.
     - The pending row ``plan:check:seed_against_op``.
   * - F6
     - The start-up row compares the block with itself: with MST4 shrunk
       to 0.42 um by 4 um, st stays at 1.18 V and the core runs at twice
       its current, yet the row reads 0.008 %.
     - medium
     - The start-up bench also prints the highest v(st) after the two
       ramps, held by the row ``startup_release`` (at most 0.1 V).
     - The fault ``startup_sense_weak`` against
       ``spec:startup_release``.
   * - F7
     - The saturation check skipped devices that the show table listed
       outside the cell, dropped any device with drain on source as a
       dummy, and named terminals in the extracted orientation.
     - low
     - A device outside the cell fails the check; a dummy needs drain,
       gate and source on one net; the schematic's terminals are printed.
     - ``tests/test_satmargin.py``.
   * - F8
     - The dummies tie every terminal to the shared column's net, against
       the plan's dummy on its rail; a step-5 rule check written to the
       plan would reject them all.
     - low
     - The plan gives every dummy gate, source and drain on the net of the
       diffusion that it shares (its Sec. 3.1), so the step-5 rule
       check must take a dummy as drain, gate and source on one net.
     - The dummy tests of ``tests/test_layout_primitives.py``; the rule
       check comes with step 5.
   * - F9
     - Stale text: the op bench named a script that does not exist, and
       the pending list gave the gate area of v0.
     - low
     - Both mended.
     - Reading.

The reviewer found sound: I4/I3 of 1.21 to 1.26 at every corner; gm1
holding over temperature (354 uS and 359 uS at ss, 484 uS and 476 uS at ff);
the start-up starting the core after both ramps at every corner and
drawing under 1 uA once it conducts; 149 mV of tail headroom at 0.90 V
input at ss_cold; dc_gain_range of at least 64.0 dB; the whole-number
finger ratios; and the saturation check failing on bad input.

8. Review of the step-2 change
==============================

The step-2 change (constants and the subthreshold slope at every corner,
the seed's core current from RS, the seed held against the operating point,
the slew, psrr, cmrr, noise, offset and area benches with their second
calculations, and ``mult`` on the kit devices) was given to one fresh
reviewer with the requirements, the plan and a description of the change,
at commit 437be9a. The reviewer ran the project's functions at all seven
corners on the schematic, and the cmrr and psrr benches over 40 mismatch
seeds at four corners; it did not run the sign-off. Its failing cases are
below.

.. list-table:: Findings on the step-2 change
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - ``amats check-seed`` ran at tt, ss_hot and ff_cold only. At ss_cold
       gm of M6 and M7 missed by 2.26 and 2.23 times and gm of MR2 by
       3.38, and at ff_hot the margin of MB5 by 2.36 times; the misses
       file could not even list them.
     - high
     - The check takes all seven corners from the limits file.
     - ``tests/test_checkseed.py``, which reruns the check and holds
       the seed's report equal to a fresh one.
   * - G2
     - The cmrr and psrr rows are judged without mismatch. Over 40
       schematic samples CMRR fell to 61.1 dB to 63.6 dB and PSRR of VSS
       to 61.1 dB to 62.0 dB against 104 dB and 72 dB nominal, and the
       nominal CMRR at ss_hot moved from 87.6 dB to 92.9 dB between two
       sign-off runs of the same layout.
     - high
     - The rows ``psrr_vdd_mc``, ``psrr_vss_mc`` and ``cmrr_mc`` hold the
       figures over the 40 samples at tt on the extracted layout, every
       sample at least 60 dB. They are stretch rows, as the
       specification's rejection rows are.
     - The sign-off's spec check, and
       ``tests/test_bench_figures.py::test_rejection_sees_mismatch``.
   * - G3
     - The seed took the square-law gm in weak inversion, 3.07 times the
       simulated gm of MR2 at tt, although the change extracts n.
     - medium
     - gm is the lesser of the square law and ID / (n Ut) in the seed and
       in its prediction. Every gm then agrees within 1.74 times.
     - ``tests/test_seed.py`` (both sides of the crossover) and
       ``amats check-seed``.
   * - G4
     - The slew prediction was written at tt only and never held against
       the slew bench; at ss_cold it reads 1.47 times the bench.
     - medium
     - check-seed runs the slew bench at every corner against I3 / CL of
       the prediction; the sizing file's figure is named ``sr_pred_vus``.
     - ``amats check-seed`` (1.14 to 1.52 times).
   * - G5
     - The seed's gain (85.24 dB against 71.13 dB at tt) and supply
       current were not compared.
     - medium
     - Both are compared at every corner. The gain misses by 2.78 to
       8.73 times, because lambda is fitted from 0.6 V to 1.2 V of VDS
       while M5 and M11 sit at 0.18 V to 0.32 V, where their gds is 2.6
       to 6.3 times lambda x ID.
     - ``plan:miss:seed_gain``; the supply current agrees within 1.15
       times.
   * - G6
     - The slew test accepted 0.65 to 1.0 of I3 / CL, so a load 1.3 times
       too large passed, and the noise test passed only with a gamma of 1
       chosen for it; flicker noise had no second calculation.
     - medium
     - The slew test holds the steepest slope to 0.85 to 1.0 of I3 / CL.
       The noise test sums the own input-referred density of M1, M4 and
       M10, each from a run of that device alone, and agrees within 5 %
       at 1 kHz and 10 MHz (within 1 % when written).
     - ``tests/test_bench_figures.py``.
   * - G7
     - The EKV specific current was 2 n K' (W/L) Ut^2, which with K' from
       a square-law fit is n times too small; Iref read 14.7 % high at
       ss_hot.
     - low
     - 2 n^2 K' (W/L) Ut^2; Iref is then within 9.6 % at every corner.
     - ``tests/test_checkseed.py`` (12 % at every corner).
   * - G8
     - pfet_01v8_lvt at L = 0.5 um is left out of the ff_hot table because
       its VT fits at -1.1 mV, which the reader refuses as non-positive.
     - low
     - Kept: no lvt device of the block is under 1 um, and the extraction
       fails if the left-out entry ever fits, so a change of the kit
       cannot leave it stale.
     - ``tests/test_extract.py``.
   * - G9
     - ``amats extract`` ran four ngspice at a time by default, against
       the two cores of CI.
     - low
     - Two at a time.
     - Reading.
   * - G10
     - The area reader ignored ``mult``, accepted ``mult`` and ``m`` apart
       and read sizes in metres.
     - low
     - ``mult`` counts when ``m`` is absent, the two must agree, and W or
       L under 0.1 um fails.
     - ``tests/test_bench_figures.py``.

The reviewer's own run of ``amats extract --jobs 2`` reproduced the
committed constants byte for byte.

9. Review of the sizer
======================

The sizer of step 3 (the optimisers, the sizing problem, the batched
ngspice evaluation, ``make size`` and the constraint-swap fault) was given
to one fresh reviewer with the requirements and the plan, while the first
sized design (ALC-PSO, seed 1, sum of W x L 2,236 um2) stood uncommitted
in the working tree with its sign-off run. The reviewer read the sizer's
modules and tests, re-evaluated the recorded best particle, ran two short
ALC-PSO runs for repeatability and compared the two loaders at tt; it did
not run ``make size``, ``make compare``, the whole pytest or a sign-off of
its own. Its failing cases are below.

.. list-table:: Findings on the sizer
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sized design broke the suite. The two sizing fault patches no
       longer applied to the new sizing, and tests that read v1's sizes
       (bin edges at L = 1 um and 2 um, the area of 4,077 um2) from the
       committed sizing failed.
     - high
     - v1's sizing is kept in ``tests/cases/sizing_v1.toml`` for the
       tests that need v1; the area test reads the committed sizing; the
       fault patches are made again from the committed sizing.
     - ``tests/test_batch.py``, ``tests/test_bench_figures.py`` and the
       sign-off's faults check.
   * - S2
     - The saturation-margin guard of 2 mV was smaller than what
       extraction takes: the first sized design went from 104.15 mV on
       the schematic to 100.8 mV extracted at ff_cold, 0.8 mV inside the
       row.
     - medium
     - The guard is 5 mV.
     - ``tests/test_problem.py::test_each_row_just_past_and_just_inside``
       and the sized design's sign-off run.
   * - S3
     - The Pelgrom estimate of the offset read 11 % under the 40-sample
       sigma on the first sized design (1.503 mV against 1.669 mV), so a
       10 % guard could let the stretch row that v1 met fail.
     - medium
     - The guard is 0.4 mV of sigma.
     - The offset bench in the sized design's sign-off run.
   * - S4
     - The table's limits were typed in, and no test tied them to the
       specification; the rejection rows with mismatch and the start-up
       rows are not in the table at all.
     - medium
     - Each row names the sign-off row that it guards, and a test holds
       its bound and limit equal to the specification's. The rows left
       to the sign-off are listed as ``plan:miss:sizer_unjudged_rows``.
     - ``tests/test_problem.py::test_each_row_holds_its_sign_off_limit``.
   * - S5
     - A row applying at codes 100 and the calibrated code was judged
       feasible with figures at the calibrated code alone.
     - low
     - The power-up code is always judged where a row applies at it.
     - ``tests/test_problem.py::test_power_up_code_is_always_judged``.
   * - S6
     - Shortfalls were unbounded, so a candidate 30 mA over the supply
       row at nine corners could rank behind a failed one.
     - low
     - Each row, corner and code adds at most 1, and the failed cost
       stays above the largest sum.
     - ``tests/test_problem.py::test_shortfall_is_capped_so_failure_ranks_last``.
   * - S7
     - A candidate that timed out on a busy machine failed for good, so a
       run could depend on the load.
     - low
     - A timed-out candidate gets one more process of its own.
     - ``tests/test_batch.py::test_timeout_fails_the_running_candidate_and_restarts``.
   * - S8
     - An operating point that gave M1 no gm raised an error in the
       offset estimate and stopped the whole run.
     - low
     - The candidate fails with the reason.
     - ``tests/test_sizer.py::test_figure_that_cannot_be_read_fails_the_candidate``.
   * - S9
     - The sizer's loader (alterparam) was not compared with the sign-off
       benches, and the batch module's comment called it a spare.
     - low
     - The comment names the sizer's choice; the alterparam loader is
       held against the literal one, which is held against the benches.
     - ``tests/test_batch.py::test_alterparam_loader_against_literal_at_tt``
       and ``test_batch_figures_equal_the_sign_off_benches``.
   * - S10
     - The run table named the area and cost of the chosen point but not
       its offset and noise.
     - low
     - The run table gives the offset estimate and the worst noise.
     - The committed ``designs/ota_fc/vector.toml``.

10. Review of the sized design and of the wide-swing biases
===========================================================

The design that ``make size`` gave (ALC-PSO, seed 2, project at 38ddda2)
was reviewed at the crossings of the specification's ranges, and the
change that answers it (wide-swing cascode biases, the crossings kept as
rows, step 3b of the plan) was reviewed again before it was built. Their
findings X1 to X4, Q1 to Q3, P1 to P4 and P6 are tracked below against
the v2 design. The figures after the fix come from the sign-off run of
the v2 design on the rc-extracted layout (section 12) unless a test is
named. The code-111 figures are emulated on the schematic by
``tests/test_code111.py``, which adds 21 % of MB0's own current into VBN.

.. list-table:: Findings on the sized design and on step 3b
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ff and at fs, 125 C, 1.62 V and 1.15 V out the loop gain was
       57.50 dB and 57.53 dB, with M7 at 57.6 mV, because the lvt diode
       MB5 (2.615 um long) fixed about 0.30 V on M5 at every corner.
     - high
     - MB5 is a pfet_01v8_lvt of M7's length (1.0 um), sized by the seed
       for M5's Vdsat plus 135 mV of square-law margin; M4 and M5 are
       2.5 um long and M6 and M7 1.9 times the W/L of the sized design.
       The same cases now give 62.32 dB and 62.44 dB, with M7 at
       92.2 mV at ff.
     - ``dc_gain_range`` and ``sat_margin_crossings`` at
       ``vdd = [1.62, 1.98]``, ``temp = [-40, 125]``,
       ``vcm = [0.90, 1.15]`` at all ten corners.
   * - X2
     - VCN from the diode MB7 (3.5 um long, 0.55 V of Vdsat) moved from
       0.94 V to 1.21 V over the passive crossings: M10 85.4 mV at ff,
       -40 C, res high, and MB6 95.5 mV at ss, 125 C, res low.
     - high
     - MB7 is an nfet_01v8 of M9's length, sized for M10's Vdsat plus
       100 mV, and its leg MB6 is a pfet_01v8 copy of the VBP diode's
       finger (15 fingers), so the VCN current follows the folding
       sources. The corners ff_high_cold and ss_low_hot are added. M10
       now keeps 106.5 mV at ff, -40 C, res high, 1.98 V and 0.90 V,
       and the least margin at ss, 125 C, res low, 1.62 V is 93.0 mV
       (M8); MB6 is no longer the least device anywhere.
     - Every row at ff_high_cold and ss_low_hot.
   * - X3
     - With every current 21 % up (code 111), M7 fell to 39.4 mV and
       36.6 mV at ff and fs, 125 C, 1.62 V (55.5 dB), MB6 to 49.3 mV at
       ss, 125 C, res low, and the supply current reached 245.4 uA at
       ff_hot (schematic).
     - high
     - X1 and X2, and the margin is held at the codes that a part is
       ever in. At the ss corners with code 111 the least margin is
       110.4 mV (M5, ss_cold, 1.15 V out) and 115.7 mV (M8, ss_hot,
       1.15 V out), and the gain at least 64.6 dB. At the fast corners,
       where calibration never picks code 111, the emulation gives M7
       71.9 mV and 68.0 mV at ff and fs, 125 C, 1.62 V (60.98 dB and
       60.94 dB), MB6 139.2 mV at ss, 125 C, res low, and 267.5 uA at
       ff_hot; the trim step holds the calibrated code there.
     - ``tests/test_code111.py`` (the ss corners at both output ends,
       100 mV, and their crossings, 50 mV, with 60 dB of gain). The op
       bench at the calibrated code comes with the trim DAC.
   * - X4
     - Phase margin 53.0 deg at 1 pF and 34.5 deg at 0.5 pF (ff, 125 C,
       1.62 V), and 56.2 deg with a 50 kOhm divider.
     - medium
     - The datasheet's application notes give the smallest load at
       which 60 deg holds at every corner on the extracted layout and
       the feedback that the block is made for, from ``make loads``.
     - ``tests/test_loads.py`` and ``tests/test_datasheet.py``; the
       committed ``doc/loads.md``.
   * - Q1
     - The worst-pick test of the sizing problem swapped only a dict's
       order, so naming the last short row passed it.
     - high
     - The row judged first carries the larger shortfall in one case and
       the smaller in the other.
     - ``tests/test_problem.py::test_worst_row_named_in_either_order``.
   * - Q2
     - A ramp from 0 V let the sized core start through leakage without
       MST1, so the start-up removal could not fail.
     - high
     - The startup bench holds vgp at VDD and vgn at VSS through each
       ramp and releases them over 1 us; a core that conducts at release
       gives no figures. Without MST1 the core stays dead 0.2 ms after
       release at tt, ss_cold, ff_cold and sf (100 % on the schematic).
       At ss_hot, ff_hot and fs leakage starts it within 20 us, and at
       tt within about 0.2 ms, so the read time must stay at 0.2 ms.
     - The [[fault]] entry ``startup_removed`` against spec:startup,
       ``tests/test_benches.py::test_sized_core_needs_its_start_up`` and
       ``test_startup_bench_sees_a_dead_core``.
   * - Q3
     - The cascode-width patch edited only the sizing, so LVS and the
       rebuilt check failed with the gain, and its figures were not the
       patched design's. The datasheet decided verdicts of its own.
     - medium
     - The patch cuts M9 in the sizing and the netlist, and its header
       gives the patched schematic's gain (40.31 dB at tt, 37.31 dB at
       ss_hot). The datasheet takes every verdict and worst value from
       report.json. The batch decks' equality with the benches is left
       to the sizer's issue.
     - The [[fault]] entry ``cascode_width_cut`` and
       ``tests/test_datasheet.py::test_report_json_wins_where_values_csv_disagrees``.
   * - P1
     - A copy of M5 on VBP under a diode copy of M7, fed by a sink, set
       VCP by two output conductances: a 5 % change of the sink's width
       moved VCP from 0.77 V to 0.21 V.
     - high
     - Not built. Each cascode gate comes from one diode whose current
       one mirror device sets (MB4 for VCP, MB6 for VCN). Over the 40
       mismatch samples at tt VCP lies between 1.082 V and 1.124 V
       (sigma 11.5 mV) and VCN between 1.041 V and 1.129 V (sigma
       18.0 mV), read from each sample's op log, and the least margin
       is 125.1 mV.
     - ``sat_margin_mc`` (100 mV over the 40 samples at tt) and
       ``tests/test_seed.py`` on the diodes' lengths and margins.
   * - P2
     - At ff, 125 C, 1.62 V and 1.15 V out with code 111 the two PMOS
       devices leave about 37 mV for the bias's tracking.
     - high
     - The margin is held at the power-up code and, at the ss corners,
       at code 111 (X3); the calibrated code is held from the trim step
       on.
     - ``tests/test_code111.py``; ``plan:case:headroom_code_111`` until
       the trim DAC exists.
   * - P3
     - Phase margin 57.98 deg at 1.5 pF (ff, 125 C, 1.62 V, extracted).
     - high
     - As X4. The smallest load is stated from the project's own run.
     - ``doc/loads.md`` and the datasheet's application notes.
   * - P4
     - The range rows and two corners were projected to take the
       specification check to about 23 min on 2 cores, and the trim step
       past 60 min.
     - medium
     - The slew deck steps at 20 ns and stops at 1.02 us instead of
       5 us, with the same 1 ns step, which cut a slew run about three
       times with every figure within 1e-4. The cmrr and ac decks are
       unchanged, because their time goes into the operating point or a
       narrower sweep moved UGB.
     - The specification check's time on 2 cores, before and after, in
       section 12.
   * - P6
     - 100 mV at every crossing took M4 to M7 widened by 1,329 um2 and
       still left M3 at 97.4 mV and MRP2 at 60.8 mV.
     - medium
     - The margin holds 100 mV at the specification's seven corners and
       50 mV at the crossings; the gain holds 60 dB everywhere. The
       least crossing margin is MRP2's 59.9 mV at fs, 125 C, 1.62 V.
     - ``sat_margin``, ``sat_margin_crossings`` and ``dc_gain_range``.

11. Review of the v2 change
===========================

The v2 design at 4090cc7 (PMOS cascodes 1.0 um long at 1.45 times the
sized design's W/L, folding sources 2 um long) was given to one fresh
reviewer with the requirements and the plan. It simulated 405 points on
the schematic and 133 on the extracted netlist over every process with
res and cap nominal, low and high, at both supply, temperature and output
ends, with and without code 111. Its failing cases are below.

.. list-table:: Findings on the v2 change
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - pytest failed on the datasheet's stored run and the loads report,
       both from the design before v2.
     - high
     - The datasheet case and ``doc/loads.md`` come from the v2 design's
       own runs; the loads report runs the configuration's corners too.
     - ``tests/test_datasheet.py`` and
       ``tests/test_loads.py::test_committed_report_follows_the_committed_netlist``.
   * - Y2
     - Gain 58.53 dB (extracted) at fs with res and cap low, 125 C,
       1.62 V and 1.15 V out, with M7 at 51.6 mV: the diode's VSD5 grows
       with the current that res low and the slow NMOS core give.
     - high
     - M4 and M5 are 2.5 um long and M6 and M7 1.3 times wider, with MB5
       retuned; the case is kept as the corner fs_low_hot, where the
       gain now reads 60.87 dB and the phase margin 60.36 deg.
     - Every row at fs_low_hot, with the range rows' ``at``.
   * - Y3
     - Over 40 mismatch samples at ff_hot M8 fell to 61.2 mV and the
       supply current reached 259.4 uA; VCP and VCN were shown only in
       the logs.
     - medium
     - Not fixed in this step, and the spread was not traced to its
       devices here. The reviewer proposes larger units of the core
       mirror (now 1 um wide) and a larger MB7. The specification holds
       mismatch at tt, where sat_margin_mc holds. Listed as
       ``plan:miss:mismatch_ff_hot``.
     - ``sat_margin_mc`` at tt; the listed miss.
   * - Y4
     - UGB at code 100 is 21.69 MHz at ss_cold, under the trim step's
       22 MHz guard, which the plan states at ss_hot; slew_fall had 4.5 %
       of room.
     - medium
     - Not fixed in this step; the trim step sizes the code-100 current.
       After Y2, UGB reads 20.77 MHz at ss_cold and 21.63 MHz at ss_hot,
       and slew_fall 10.24 V/us. Listed as ``plan:miss:ugb_guard_code_100``.
     - ``ugb`` and ``slew_fall`` at every corner; the listed miss.
   * - Y5
     - The code-111 test ran 4 ngspice processes at once and chose its
       cases by process name only; ff with res high is nearly as slow.
     - low
     - The pool is 2. On the design it reviewed, ff with res high passed
       with code 111 (M7 86.1 mV, 61.48 dB, extracted); it is not yet a
       case of the test, because calibration there picks a code near 100.
     - ``tests/test_code111.py``.
   * - Y6
     - The cascode-width patch applied only with fuzz, and its header's
       figures came from an older netlist.
     - low
     - Every fault patch was made again by ``git diff`` on the final
       sizing, and the header figures come from ``signoff sim
       --schematic`` on the patched design.
     - The sign-off's faults check.
   * - Y7
     - Pending rows and the review table still gave the sized design's
       figures and no X1 to P6.
     - low
     - Rows and section 10 updated.
     - ``signoff/pending``.
   * - Y8
     - The seed lengthens MB7 off the cascode's length when the diode
       would be narrower than 0.42 um, which the base vector and a share
       of the sizer's candidates reach.
     - low
     - Not fixed in this step; the committed MB7 is at M9's length.
       Listed as ``plan:miss:vcn_diode_length``.
     - ``tests/test_seed.py`` on the committed vector.

12. Sign-off run of v2
======================

``signoff run signoff/ota_fc.toml`` was run on the v2 design at c417489,
on the rc-extracted layout (258 um by 101 um). It ends SIGNOFF OPEN. Lock,
rebuilt, DRC, LVS, extraction and the four faults pass, and the
specification check is open only on the two trim rows, whose bench comes
with the trim DAC. The binding rows and the project's rows are given
below with their worst figure and where it stands.

.. list-table:: Rows of the v2 design after extraction
   :header-rows: 1
   :widths: 30 14 14 42

   * - Row
     - Limit
     - Worst
     - Where
   * - dc_gain
     - 60 dB
     - 67.52 dB
     - ss_cold
   * - ugb
     - 20 MHz
     - 20.77 MHz
     - ss_cold (21.63 MHz at ss_hot)
   * - phase_margin
     - 60 deg
     - 60.36 deg
     - fs_low_hot
   * - slew_rise
     - 10 V/us
     - 10.99 V/us
     - ss_cold
   * - slew_fall
     - 10 V/us
     - 10.24 V/us
     - ss_cold
   * - supply_current
     - 250 uA
     - 224.78 uA
     - ff_hot
   * - dc_gain_range
     - 60 dB
     - 60.87 dB
     - fs_low_hot, 125 C, 1.62 V, 1.15 V out
   * - sat_margin
     - 100 mV
     - 103.74 mV
     - ss_cold, 1.15 V out (M5)
   * - sat_margin_crossings
     - 50 mV
     - 59.93 mV
     - fs, 125 C, 1.62 V (the core diode MRP2)
   * - sat_margin_mc
     - 100 mV
     - 125.11 mV
     - tt, sample 21
   * - startup
     - 5 %
     - 0.047 %
     - ff_hot
   * - startup_release
     - 0.1 V
     - 0.0041 V
     - ff_high_cold

The stretch rows gave 1.31 mV of offset sigma, 98.3 uVrms of noise at
ss_hot, 79.8 dB, 67.4 dB and 79.2 dB of PSRR of VDD, PSRR of VSS and CMRR,
and 75.3 dB, 61.9 dB and 62.3 dB over the 40 mismatch samples. The sum of
W x L is 6,452.4 um2 against the stretch row's 500 um2 and stays listed.

Held to 2 cores with ``taskset -c 6,7 signoff run signoff/ota_fc.toml
--only spec``, the specification check took 1,305 s at e551d83 (ten
corners, the range rows at eight settings each, the faster slew deck),
against 691 s at 38ddda2 (seven corners, the slew deck that stopped at
5 us). Both ran while other work used the machine's other six cores.


13. The sizer against the reviews of the sized design
=====================================================

The review of the sized design (its findings S1 to S3) and the review of
step 3b (its finding P5) found that ALC-PSO never aged, that few
cold-started seeds ended feasible, and that the feasibility score could
not fail. The sizer was changed as below. The benchmark figures come from
seeds 1 to 20 of sphere and Rastrigin in 10 dimensions at population 10
and 100 iterations; the stage-one figures come from uniform samples of
the box and from the initial swarms of the sizing runs.

.. list-table:: Findings on the sizer and their fixes
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - No challenger was formed in 40 benchmark runs of 100 iterations,
       because the initial lifespan of 60 outlasts a run in which some
       personal best improves in 90 % to 97 % of the iterations.
     - high
     - The initial lifespan is a 25th of the iterations (4 at 100), with
       the original rules otherwise. Every Rastrigin run of seeds 1 to 20
       now forms challengers (median 5 a run with the lead reference's
       coefficients, 11 with the standard pair); on sphere the global
       best improves in about two iterations of three, so challengers
       come in 3 of 20 runs with the lead reference's coefficients and in
       1 with the standard pair. Each run reports its challengers and how
       many took the lead.
     - ``tests/test_optimisers.py`` (challengers on both functions at
       the default budget, the four cases of the ageing rule).
   * - S2
     - Two of ten cold-started seeds ended feasible. 48 of 100 initial
       particles of seeds 1 to 10 were rejected before any simulation and
       none of the other 52 passed stage one (at 5d4b16f), nearly all on
       the saturation margin; 304 of 348 stage-one passes of one run then
       failed the rising slew.
     - high
     - The bounds of SR, UGB, VIC(min), VOUT(min) and VOUT(max) come from
       the rows and the ranges; stage one runs at the project's corners
       and at every supply and temperature crossing of each process and
       passive set, and holds the gain at both output ends there; the
       slew estimate of each edge comes from each corner's own tail and
       folding currents. The seed-model particle of the specification's
       targets is an option, ``--seed-particle``. On the initial swarms
       of seeds 1 to 10 (probe at 79e5e35) 50 of 100 particles were still
       rejected before simulation and none of the other 50 passed the
       named corners: the margin at the project's corners stopped 22, the
       slew estimate 17, the supply current 10 and the margin at the
       specification's corners 1, against 49 of 52 stopped by that margin
       before. Within the runs stage one opens: 279 to 543 of the 1,010
       candidates of each of eight cold ALC-PSO runs passed it (at
       9bfe9dd), but none of them was feasible, each stopped by the phase
       margin, and the feasible share over all the planned seeds is not
       measured yet.
     - The feasible share of ``make compare`` (goal 4 of 5 seeds, a
       score that gates nothing);
       ``tests/test_slew_estimate.py`` holds the estimate against the
       slew bench.
   * - S3
     - With the lead reference's c1 = 0.12 and c2 = 1.2 the swarm
       collapses onto the leader (sphere median 0.017 against 0.0014
       with c1 = c2 = 1.49445).
     - medium
     - The lead reference's pair stays the default and
       ``--coefficients standard`` gives the standard pair, which
       ``make compare`` runs beside it.
     - ``tests/test_optimisers.py`` (both pairs on both functions at
       fixed seeds) and ``make compare``.
   * - P5
     - A challenger was evaluated alone and outside the shared budget,
       and a seed-model particle that is the same at every seed would make
       every seed feasible if it is.
     - medium
     - A challenger takes the slot of the particle of greatest current
       cost in its first round, so every optimiser uses exactly
       population x (iterations + 1) evaluations in rounds of the
       population; runs with the seed-model particle are labelled apart
       and ``make compare`` runs none.
     - ``tests/test_optimisers.py`` (the budget and batch sizes of every
       optimiser with challengers) and ``tests/test_compare.py``.

14. Review of a proposed wider search box
=========================================

No cold-started run reached the sizer's guarded table, so a change was
proposed and given to a fresh reviewer with only the requirements, the plan
and the proposal (probe figures at 0686b50). It would have fitted
pfet_01v8_lvt at 0.75 um at every corner, split the particle's three lengths
into five (input pair, PMOS sources with the tail, NMOS mirror, PMOS cascode
from 0.75 um, NMOS cascode from 0.5 um), and let stage one's slew rows reject
only an estimate under 7.7 V/us, the bench rows' guarded 11 V/us times the
least ratio of estimate to bench on the test's four candidates. The review
was made by reading, with no simulation. Its findings showed that the change
would not reach a feasible sizing, so it was not built; its findings stand
as the cases that a later change must meet.

.. list-table:: Findings on the proposed box and their fixes
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At fs_low_hot a shorter PMOS cascode buys phase margin with gain at
       1.15 V out. On v2 no length meets both: 63.18 deg at 1.0 um,
       60.48 dB at 0.9 um and 59.37 dB at 0.8 um, under the unguarded
       60 dB. The seed puts M6 and M7 at the weak-inversion bound of gm
       (711.6 uS at 26.7 uA), so their width adds capacitance at f1 and
       f2 without gm.
     - high
     - Before any change of the box, a hand variant must meet both rows,
       for example narrower cascodes at 1.0 um or an EKV sizing of the
       PMOS stack.
     - Not built. The probe of every row of the guarded table on v2
       variants (plan:miss:sizer_table_v2).
   * - R2
     - An NMOS cascode under about 1.0 um leaves the VCN diode MB7
       narrower than 0.42 um at its length, so the seed lengthens it off
       M9's length, which reopens X2; 50 fF at s8 and s9 moved the
       phase margin by only +0.65 and -0.72 deg.
     - high
     - Keep the NMOS cascode's floor near 1.0 um, or reject candidates
       whose diode leaves the cascode's length.
     - Not built; plan:miss:vcn_diode_length holds the present case.
   * - R3
     - A screen at 7.7 V/us passes candidates whose bench slew lies
       between about 7.4 and 14 V/us, which is how 304 of 348 stage-one
       passes failed before, and at sf, fs, ss_low_hot, ff_high_cold and
       the held corners the estimate is the only slew check.
     - high
     - Keep the estimate's row where no bench runs, and send a band of
       estimates to one slew transient at ss_cold before stage two.
     - Not built; plan:miss:slew_estimate_rejects and
       ``tests/test_slew_estimate.py`` hold the present false rejection.
   * - R4
     - The least ratio of 0.70 comes from four candidates; the estimate's
       own fit gave 0.67 to 1.04 over 33, and the spread comes from the
       two edges, which differ by up to 33 % on the bench and under 1 %
       in the estimate.
     - medium
     - Model each edge (the starved branch carries I4 - I3) and refit on
       30 or more candidates of the box in use.
     - Not built.
   * - R5
     - The proposed groups leave v2 outside the box and give the core's
       unit device no length; a core unit at 0.75 um would raise its
       lambda about twofold (hand estimate) and move the core with supply
       and temperature.
     - medium
     - Group the core NMOS with the input pair, the tail, VBN sinks and
       unit with the mirror (at least 1 um), MB5 with the PMOS cascode
       and MB7 with the NMOS cascode.
     - Not built.
   * - R6
     - pfet_01v8_lvt at 0.75 um comes near a VT of 0 V at ff_hot (about
       0.05 V, hand estimate from the 0.5 um and 1.0 um fits at the other
       corners), where the fit at 0.5 um is refused already.
     - medium
     - The fit fails below a stated VT or slope factor.
     - Not built.
   * - R7
     - Supply current, slew, noise and UGB bind whatever the lengths: v2
       needs 20.8 uA of supply current at ff_hot per V/us of falling slew
       at ss_cold against 20.45 allowed by the guards, and misses noise
       (96.45 against 95 uVrms) and UGB (21.96 against 22 MHz).
     - medium
     - Show one probe point that meets all seven rows that v2 misses, or
       make the core's leg ratios dimensions of the particle.
     - Not built; plan:miss:sizer_table_v2.
   * - R8
     - The particle would grow from 10 to 12 dimensions (14 with the trim
       DAC's N0 and unit) on the same 1,010 evaluations, and the proposal
       put seed 13's miss at fs_low_hot where it was at ss_cold
       (44.35 deg).
     - medium
     - State each seed's cause, and score the old and new problems on
       the same seeds and both coefficient pairs.
     - ``make compare`` scores the present problem.
