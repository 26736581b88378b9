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
     - The ac bench prints ``ugb_mhz`` once. In v0 it is the only code (100).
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
       search in step 4. The v0 core was sized with its power-up bandwidth
       above the 22 MHz guard at ss_hot.
     - The ac bench at ss_hot: 23.9 MHz after extraction in the sign-off
       run of section 3. The trim-sizing case comes in step 4.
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
     - ``amats.seed.folded_cascode`` keeps the larger of steps 3 and 8.
     - ``tests/test_seed.py::test_step8_does_not_overwrite_step3`` and
       ``test_step8_binds_when_it_is_larger``. The review's figure of
       38 +- 1 is a listed miss, ``test_r8_review_figure``. With the fitted
       K' of 52.9 uA/V^2 at L = 2 um, SR = 20 V/us and VDD = 1.8 V, step 3
       gives 35.9.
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
shortest simulation that shows it, on the v0 schematic netlist. The figures
below come from ``make study`` (``amats study review-cases``).

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A code trimmed once at 27 C leaves the 25 MHz +-10 % window at -40 C
       and 125 C, while both trim rows recalibrate at each corner and pass.
       The case holds for v0. At tt with IBIAS at 10 uA, the ac bench gives
       37.13 MHz at -40 C, 32.64 MHz at 27 C and 27.10 MHz at 125 C. The
       spread of 1.37 is wider than the window's 1.22, so a part set to
       25 MHz at 27 C reads 28.4 MHz cold and 20.8 MHz hot.
     - high
     - Open. Either the bias compensates gm over temperature, or the pin
       table and datasheet must state that the code is recalibrated at the
       operating temperature. The trim bench must add a run that keeps the
       27 C code at -40 C and 125 C. Both belong to step 4, and the first
       changes the architecture, so it needs a review of its own first.
     - The pending row ``plan:case:trim_held_over_temperature``.
   * - C2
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
