Design review
=============

The wardref architecture was reviewed before design work began (wardref design review), and a second reading of it
against the wardref specification added two cases (S1 and S2). Each row gives the failing case, its severity, the
fix in the circuit or the benches, and the test or run that covers it. The failing cases of findings 1 to 8 quote
the review's own arithmetic. Figures of this circuit come from the schematic, in runs/corners.md and
runs/design_failures.txt. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Extensions switched at their gates share charge with the bias lines when MODE rises. NG falls to about
       0.05 V, the core current collapses by more than e^-10 and must regrow from picoamps, so VREF1 drops at the
       comparator for tens of milliseconds.
     - serious
     - Every extension gate stays on its line in both ranges, and each extension is switched at its drain
       (wardref_core, wardref_vgen). The lines keep their charge, so a range change only connects devices that
       are already biased.
     - The function bench at every corner: both outputs in each range (row function) and their settling after
       each MODE edge (row mode_settle, at most 250 us, worst 105 us at ss_cold), and the step between the
       ranges (row range_step, at most 1 mV).
   * - 2
     - C0 is open at DC, so ``.op`` can find the zero-current state. There the loop, noise and PSRR benches
       pass on a dead core, and the idd rows at ss and ff could print a passing current from a core that never
       started.
     - serious
     - benches/live.sp puts a ``.nodeset`` on PG, PC, NG and both D nodes. The drift, psrr, noise, loop and
       mismatch benches print both outputs, R1's voltage and the supply current at their operating point, and
       print no judged figure unless both outputs lie between 0.1 and 0.2 V and R1's voltage between 20 and
       200 mV. The idd bench takes its currents from a transient under the same rule, and the startup figure
       is withheld when the run ends with a dead output.
     - Rows loop, noise_vref1/2, psrr_vref1/2, drift_vref1/2, mismatch_vref1/2 and idd_sleep/active, each of
       which fails for a missing figure. The planted fault release_never_conducts (tests/faults/) holds K
       charged, and the idd rows then get no figure. tests/test_post.py covers the startup rule.
   * - 3
     - F shares the substrate with D, so its threshold rises with VREF by beta, about 0.21. A density ratio sized
       by the plain sum gives 316 to 501 ppm/C, and a model without beta reads 24 to 34 mV high.
     - serious
     - The density ratio was sized on the transistors, which carry F's body effect. JD/JF is 3.25 (D 2/4,
       F 3.25/2) with VREF at 0.122 to 0.132 V.
     - Rows drift_vref1/2 now (worst 87 ppm/C, ff_hot), and the model row once the model is built.
   * - 4
     - R1 drawn at 805 um is 5.9 Mohm from the kit's effective width of 0.271 um, and M12's source rises above
       its body. The core would run at about 10 nA instead of 15 nA.
     - moderate
     - R1 is ten segments of 0.35/62.3 um (4.6 Mohm from the effective width). K12/K11 is 7, not 12, because
       the transistors gave 19 nA a branch at 12 (doc/core_ratio.rst).
     - Rows idd_sleep and idd_active (106 nA and 1.06 uA at tt).
   * - 5
     - The svt and lvt slope factors differ (about 1.39 and 1.18), so the core current enters VREF by about
       4.5 mV an e-fold. R1's missing tc1 then adds silicon drift that no figure sees.
     - moderate
     - The drift bench runs a second time with R1's coefficient put back (S1). The model will carry nD and nF
       separately and report both drifts.
     - Rows drift_vref1/2 (judged on the larger run), and the model row once built.
   * - 6
     - The drift budget (1.0 + 1.0 + 0.4 mV) is 245 to 264 ppm/C on the 0.13 to 0.14 V that the kit gives,
       with no margin to 250 ppm/C.
     - moderate
     - Budget of 0.4 + 0.4 + 0.4 mV (about 130 ppm/C), with the corner premise corrected.
     - Rows drift_vref1/2 and their stretch rows, at every corner (runs/sweep_temp.txt adds 1.5 and 1.95 V).
   * - 7
     - Four sources at 150 nV/rtHz give 300 nV/rtHz against a 250 nV/rtHz target, and M11 with its PMOS copy
       were left out.
     - moderate
     - Six sources budgeted at 100 nV/rtHz, with 8 um2 units (2/4) for flicker noise.
     - Rows noise_vref1/2 (198 nV/rtHz worst, ff_hot). R1's thermal noise is not in ngspice's figure.
   * - 8
     - No bench printed the mode-switch settling time, so the glitch of finding 1 would go unmeasured.
     - moderate
     - The function bench writes its waveform, and ``wardref.post function`` prints each output's settling time
       after each MODE edge and the slower of all four.
     - Row mode_settle of signoff/wardref.toml, at every corner.
   * - S1
     - The drift row was judged without R1's tc1. A design flat in ngspice drifts about 0.7 mV more in silicon,
       so a row could pass while silicon misses 250 ppm/C. The first cut showed it: 20 ppm/C as ngspice gives R1
       and 145 ppm/C with the coefficient, at tt.
     - serious
     - ``wardref.drift`` runs the drift deck twice, the second time with a behavioural current across every
       res_xhigh_po that applies the model card's tc1 and tc2, and prints the larger drift as the judged figure.
       F was then resized from 3.5 to 3.25 um so that the two runs share the drift (doc/drift_r1_coefficient.rst).
     - Rows drift_vref1/2 and their stretch rows, both printed runs in each drift log.
   * - S2
     - The start-up kick pulled only PG. With PC at the cascodes' gates following VDD up, no current passes the
       cascodes into M11, NG stays low and K is never released. With the PC kick removed from the drawn start-up,
       the startup bench missed 2 ms at every corner (3.9 ms, outputs still at 0.06 to 0.09 V at 4 ms).
     - serious
     - wardref_startup has a PC port and a second kick nfet MK2 (gate K) that pulls PC low until NG releases K.
     - Row startup (0.074 ms worst, ss_cold).
