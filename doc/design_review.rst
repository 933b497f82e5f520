Design review
=============

The plan was reviewed twice before transistor design, from the specification and the plan alone. Each finding below was shown with a failing case, and the plan now carries its fix. Identifiers R1 to R9 come from the first review and S1 to S4 from the second. The last column names the bench or run that covers the case. Figures quoted there are from the schematic at tt unless stated, and the run that made them is named in ``doc/results.md``.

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
     - ``frame`` prints the lowest and highest vo of every frame (``vomin0_k``, ``vomax0_k``) and the term from the pair (``term_pair_mv``).
   * - R2
     - Bench photocurrents stopped at 3 nA, below the extended full well at every corner, so the extension could not be measured at ff_hot.
     - serious
     - ``fwe`` sweeps to 5.5 times the single-exposure full well (more than 1.15 times the extended one) and the bright frame sits at 1.3 times the single-exposure full well of its corner.
     - ``fwe`` prints ``largest_na``.
   * - R3
     - A fixed V_ref left no room at low supply (ff, 1.71 V, 70 C).
     - serious
     - bias makes vref = (vim + vthr)/2 with two equal res_high_po resistors, so vref tracks half of V_rst as both edges of its window do.
     - ``frame`` at ff, 1.71 V, 70 C with vthr at 1.18 V and 1.30 V, outside CI (``signoff sim ... frame --corner ff_hot --at vdd=1.71 --at vthr_v=...``): rebuild_err_pct 0.014 % and 0.15 %, every bit right. The other crossings are not run yet.
   * - R4
     - With ngspice's default gmin the integrator's operating point sat at a rail and the drift bench read gmin times the node voltage.
     - serious
     - Every run sets gmin = 1e-15 (``[spice] options``). ``stab`` and ``noise`` hold the integrator's DC point with a bench inductor, and ``leak`` repeats at gmin = 1e-16.
     - ``stab`` prints its operating point, ``leak`` prints ``gmin_change_pct``.
   * - R5
     - Too few ripple phases and a short exposure read the supply ripple low, and a bench capacitor on a pfet master moved the ota current.
     - moderate
     - T_int of 48 us, bias currents enter nfet masters, and vbp and vcp are decoupled to vdd. The frame period is 62.5 us (see S3).
     - ``psrr``. The comparison of T_int = 20 us and 48 us has not been run.
   * - R6
     - The power bench counted the column load and the row buffers on the pixel supply.
     - moderate
     - The pixel's vdd, vsf, bias with colload, and the bench drivers each have their own source.
     - ``power`` prints ``sf_uw``, ``bias_column_uw`` and ``drivers_uw`` beside ``pixel_uw``.
   * - R7
     - The drain junction of the vi-side reset switch leaked about 71 fA into vi at 70 C.
     - moderate
     - That nfet has its body on vim (deep n-well), so its junction sees only vi - vim.
     - ``leak`` (``drift_vo_mv``) at 70 C.
   * - R8
     - Because the clamp samples 0.5 us after reset release, a very bright pixel folds back.
     - moderate
     - The clamp timing stays. The fold-back onset is stated, and the rebuilt transfer must rise monotonically up to three times the extended full well.
     - ``fwe`` prints ``monotonic``.
   * - R9
     - Saturated pixels draw their photocurrent out of vim, which a diode replica could not supply.
     - moderate
     - vim comes from a unity-gain buffer in bias that sources 2 uA, and its loop is part of the stability row.
     - ``leak`` has a saturated pixel on the same vim, ``stab`` prints ``pm_vim_deg``.
   * - S1
     - The threshold-step bench took its subtraction term from a nominal whole-pixel run, so a step common to every pixel (wiring between the bottom plate of C_sub and vi, for example) cancelled and never showed.
     - serious
     - Every rebuild takes the term from the applied step times the same-corner C_sub/C_int of the subtraction network's own run, and takes only the readout gain from unsubtracted frames.
     - ``step`` and ``frame`` (``term_gap_pct`` compares the pair with the computed term). The common step was found this way, see ``doc/design_notes.md``.
   * - S2
     - The one cds line also served the readout clamp, so reading one row erased every row not yet read.
     - serious
     - The readout clamp is a separate line (rcl) that acts only together with the row's sel, inside cds_sf.
     - ``frame`` reads a second row after the first and prints ``row1_diff_pct``.
   * - S3
     - Eight frames at a 53 us period fall into two clusters of ripple phase and can read 5.5 dB too good.
     - moderate
     - The frame period is 62.5 us, which steps the phase by 225 degrees, and the figure is the peak-to-peak of a 10 kHz sinusoid fitted with a constant.
     - ``psrr``; ``tests/test_psrr.py`` checks the fit at three phases.
   * - S4
     - The extension used the largest current rebuilt within 1 %, even with failing currents below it, so a comparator tripping late left a dead band that no row saw.
     - serious
     - Each range ends at the first failing photocurrent, with the comparator deciding b, and the sweep is dense around the trip point.
     - ``fwe`` prints ``trip_na`` and ``trip_spacing_pct``; ``tests/test_fwe.py`` has the dead-band case.
