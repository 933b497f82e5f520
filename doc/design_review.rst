Design review
=============

Each finding below was shown with a failing case before or after the first transistor cut, and the design now carries its fix. R1 to R9 were found in the architecture before transistor design, S1 to S4 in the benches of the first cut, and T1 to T14 in the first cut read as a pixel of a 1024-pixel column. The last column names the row of ``signoff/okestarpixel.toml`` or the run outside CI that covers the case. Figures are named with their run in ``doc/results.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The subtraction term was taken from a dark frame with b forced 1. vo would have had to end at V_rst - D, below V_min and even below vss, so the term read U instead of D and the bright frame rebuilt 33 to 79 % low.
     - serious
     - A near-threshold photocurrent is run with b forced 0 and with b forced 1, and both frames stay inside the linear range. A dark frame keeps b = 0.
     - row ``forced_pair_gap`` (``frame.term_gap_pct``); ``frame`` prints the lowest and highest vo of every frame.
   * - R2
     - Bench photocurrents stopped at 3 nA, below the extended full well at every corner, so the extension could not be measured at ff_hot.
     - serious
     - ``fwe`` sweeps to 5.5 times the single-exposure full well (more than 1.15 times the extended one) and the bright frame sits at 1.3 times the single-exposure full well of its corner.
     - ``fwe`` prints ``largest_na``.
   * - R3
     - A fixed V_ref left no room at low supply (ff, 1.71 V, 70 C).
     - serious
     - bias makes vref = (vim + vthr)/2 with two equal res_high_po resistors, so vref tracks half of V_rst as both edges of its window do.
     - ``make crossings`` runs ``frame`` at ff and tt at 1.71 V and 70 C among the other crossings (``doc/crossings.md``); the room on each side of vref is in ``doc/budget.md``.
   * - R4
     - With ngspice's default gmin the integrator's operating point sat at a rail and the drift bench read gmin times the node voltage.
     - serious
     - Every run sets gmin = 1e-15 (``[spice] options``). ``stab`` and ``noise`` hold the integrator's DC point with a bench inductor, and ``leak`` runs at 1e-17 and repeats at 1e-18.
     - rows ``held_level_gmin`` and ``stability``; ``stab`` prints its operating point.
   * - R5
     - Too few ripple phases and a short exposure read the supply ripple low, and a bench capacitor on a pfet master moved the ota current.
     - moderate
     - T_int of 48 us, bias currents enter nfet masters, and vbp and vcp are decoupled to vdd. The frame period is 62.5 us (see S3).
     - row ``supply_rejection``. ``make review-ripple`` at commit 1cfa343 read 43.0 dB at T_int = 48 us and 43.4 dB at T_int = 20 us (tt, extracted pixel), a gap of 0.4 dB against the 4.4 dB expected. Most of the read ripple now enters through the clamp samples of the readout, which do not depend on the exposure (``doc/design_notes.md``, supply rejection in a loaded column).
   * - R6
     - The power bench counted the column load and the row buffers on the pixel supply.
     - moderate
     - The pixel's vdd, vsf, bias with colload, and the bench drivers each have their own source.
     - row ``pixel_power``; ``power`` prints the shared supplies beside ``pixel_uw``.
   * - R7
     - The drain junction of the vi-side reset switch leaked about 71 fA into vi at 70 C.
     - moderate
     - That nfet has its body on vim (deep n-well), so its junction sees only vi - vim.
     - row ``hold_leakage_drift`` (stretch) at 70 C.
   * - R8
     - Because the clamp samples 0.5 us after reset release, a very bright pixel folds back.
     - moderate
     - The clamp timing stays. The fold-back onset is stated, and the rebuilt transfer must rise monotonically up to three times the extended full well.
     - row ``fold_back_monotonic`` (``fwe.monotonic``).
   * - R9
     - Saturated pixels draw their photocurrent out of vim, which a diode replica could not supply.
     - moderate
     - vim comes from a unity-gain buffer in bias that sources 2 uA, and its loop is part of the stability row.
     - ``leak`` has a saturated pixel on the same vim (rows ``held_level``, ``hold_leakage_drift``); row ``stability`` includes the vim loop with the column's load.
   * - S1
     - The threshold-step bench took its subtraction term from a nominal whole-pixel run, so a step common to every pixel (wiring between the bottom plate of C_sub and vi, for example) cancelled and never showed.
     - serious
     - Every rebuild takes the term from the applied step times the same-corner C_sub/C_int of the subtraction network's own run, and takes only the readout gain from unsubtracted frames.
     - rows ``threshold_step`` and ``forced_pair_gap``.
   * - S2
     - The one cds line also served the readout clamp, so reading one row erased every row not yet read.
     - serious
     - The readout clamp is a separate line (rcl) that acts only together with the row's sel, inside cds_sf.
     - row ``later_row`` (``frame.row1_diff_pct``).
   * - S3
     - Eight frames at a 53 us period fall into two clusters of ripple phase and can read 5.5 dB too good.
     - moderate
     - The frame period is 62.5 us, which steps the phase by 225 degrees, and the figure is the peak-to-peak of a 10 kHz sinusoid fitted with a constant.
     - row ``supply_rejection``; ``tests/test_psrr.py`` checks the fit at three phases.
   * - S4
     - The extension used the largest current rebuilt within 1 %, even with failing currents below it, so a comparator tripping late left a dead band that no row saw.
     - serious
     - Each range ends at the first failing photocurrent, with the comparator deciding b, and the sweep is dense around the trip point.
     - row ``full_well_extension``; ``fwe`` prints ``trip_na`` and ``trip_spacing_pct``; ``tests/test_fwe.py`` has the dead-band case.
   * - T1
     - Every comparator of a column enabled at once on the shared vref. The disabled comparator held its pair inverted and dumped its channel charge on enable, and only a 180 kohm divider restored the line, so vref rose 185 mV at the strobe with 256 bright neighbours at tt and 236 mV with 512 dark ones at ss_cold.
     - serious
     - The comparator keeps its pair biased through the frame and en only opens its output, and bias drives vref through a unity-gain buffer.
     - rows ``array_kick``, ``array_decision``, ``vref_settling`` and ``stability``.
   * - T2
     - The minimum-length pfets of the hold gate and of the clamp leaked a bright held value by -39 mV in 100 us at ff_hot and 70 C.
     - serious
     - Hold pfet W=1.0 L=0.3 and clamp pfet W=0.84 L=0.25, each with an nfet whose drain junction balances its own, and an nfet clamp in parallel.
     - row ``held_level``; the fault ``hold_switch_short``.
   * - T3
     - The leak bench judged the integrator's vo and a dark sample only, not the sample stored at the follower gate.
     - serious
     - ``drift_mv`` is the worst of the integration node and of the held sample referred to vo, each dark and near V_top.
     - row ``hold_leakage_drift`` (stretch).
   * - T4
     - The bias loops were shown stable on 2 pF only, and the clamp loop was not measured. With the column's load it had 26 to 34 deg.
     - serious
     - Every loop of bias is opened at a gate and closed by a double-injection probe, with 1024 pixels' admittance on its lines. The clamp loop has four times the Miller capacitance and twice the output current. The vbn follower, which the same run showed at 24 deg, runs 2 uA.
     - row ``stability``.
   * - T5
     - Two definitions of the linear range disagreed, so the room above vref read 90 mV by one and 186 mV by the other.
     - moderate
     - V_top and V_min are where the integrator's loop gain falls to 100.
     - ``range`` at every corner and crossing, ``doc/budget.md``.
   * - T6
     - The frame bench put an ideal switch between the bias block's vref and the pixels of the judged frames.
     - moderate
     - The forced pixel sits in a second column on a vref line of its own, driven through 1 kohm, and the judged rows stay on the bias block's vref.
     - rows ``function_tt``, ``function`` and ``forced_pair_gap``.
   * - T7
     - 23 of 44 single-line mutations of the measurement scripts survived their tests.
     - moderate
     - Tests with a ratio other than 1, references and step starts other than 0, unsorted sweeps, a quadratic of known 1 % span, missing bits and values that are not numbers, and tests of ``post.py`` and ``step.py``.
     - the measurement tests; ``doc/results.md`` records the mutation run.
   * - T8
     - Documents named an old commit, referred to a document the project does not hold, and disagreed on two figures.
     - minor
     - Figures come from the CI run of the last commit that changed the design, in the project's own terms.
     - README and ``doc/``.
   * - T9
     - Review cases printed figures that no row judged.
     - moderate
     - Each became a row of the project's own configuration.
     - rows ``fold_back_monotonic``, ``forced_pair_gap``, ``later_row``, ``held_level_gmin``, ``array_decision`` and ``vref_settling``.
   * - T10
     - The trip budget left out the comparator's own trip offset.
     - serious
     - The own trip offset (2 mV) is a line of the room budget at every corner and crossing.
     - row ``comparator_offset``; ``doc/budget.md``.
   * - T11
     - 1024 repeated comparators under the mismatch-capable models could not run in CI.
     - serious
     - CI represents the 1023 others by 31 copies with nf and W scaled by 33, and the full run is a make target.
     - row ``array_kick``; ``make array-full`` runs the 1023 repeated instances and the scaled copies under the kit's plain models, which agree, and records the difference that signoff's models make for dark neighbours (``doc/array.md``).
   * - T12
     - gmin put 2.4 mV into the held level, and the last row waits 57 ms, not 50 ms.
     - moderate
     - The held level is judged over 57 ms at gmin = 1e-17 and checked at 1e-18.
     - rows ``held_level`` and ``held_level_gmin``.
   * - T13
     - The stability bench lacked the drawn pixels' 21 pF on vim and 14 pF on vref, so the vim buffer had 41 deg and the vref buffer 0.33 us at ff_hot.
     - serious
     - Drawn pixels on the bench's lines, twice the vim output current, C7 32 by 32 um, twice the vref tail current.
     - rows ``vim_margin``, ``stability``, ``vref_settling``.
   * - T14
     - col and colbit lacked the column's 18 and 12 pF. With them the reference was unsettled (2.2 % function, 28 dB).
     - serious
     - Discharge L=0.5, 4 uA sink, nfet-follower bit pull-up, col between supplies.
     - rows ``function``, ``threshold_step``, ``supply_rejection``.
