Design review
=============

The wardref architecture was reviewed before design work began (wardref design review), and a second reading of it
against the wardref specification added two cases (S1 and S2). The drawing plan was reviewed before the layout
(findings 9 to 13), and the first circuit's own runs gave five repairs (C1 to C5) and one case at the crossings of
the ranges (X1). The model's plan was reviewed before the model was written (findings 14 to 18). The first drawing, signed off,
was reviewed with its GDS, its extraction and its benches (findings 19 to 27), and so was the plan of the second
drawing (findings 28 to 31). The second drawing was reviewed in turn (findings 32 to 35), and so were the plans of
the range change and the power-down (findings 36 to 40, of which 38 to 40 belong to the power-down). Finding 41
gives two limits of use of EN and MODE. Each row gives the failing case, its severity, the fix in the circuit or the benches, and the test
or run that covers it. The failing cases of findings 1 to 13 quote the reviews' own arithmetic. Figures of this
circuit come from the extracted layout (runs/corners.md) unless a row names the schematic (runs/schematic.md,
with the estimated wire loads, and runs/design_failures.txt). No limit was eased.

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
       each MODE edge (row mode_settle, at most 250 us, worst 124 us at ss_cold), and the step between the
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
     - Rows drift_vref1/2 now (worst 94 ppm/C, ss_cold_low_rc), and the model row once the model is built.
   * - 4
     - R1 drawn at 805 um is 5.9 Mohm from the kit's effective width of 0.271 um, and M12's source rises above
       its body. The core would run at about 10 nA instead of 15 nA.
     - moderate
     - R1 is ten segments of 0.35/62.3 um (4.6 Mohm from the effective width). K12/K11 is 7, not 12, because
       the transistors gave 19 nA a branch at 12 (doc/core_ratio.rst).
     - Rows idd_sleep and idd_active (105 nA and 1.05 uA at tt).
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
     - Rows noise_vref1/2 (199 nV/rtHz worst, ff_hot), which include R1's thermal noise since C3.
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
     - Row startup (0.075 ms worst, ss_cold).
   * - 9
     - Magic extracts R1 as ``sky130_fd_pr__res_xhigh_po_0p35`` with only l, so the netlist copies of the drift,
       noise and loop benches find no R1 or no width on the extracted netlist, and every drift row fails. A
       command bench's own ``.nodeset`` on xdut.xvg1.dn names no node of the flat netlist, ngspice only warns,
       and the operating point can fall dead.
     - serious
     - R1 is ``res_xhigh_po_0p35`` in the schematic too. wardref/netlist.py finds R1 by either name, takes the
       width from the name where the line has none, skips shorted dummies, rewrites probes below the reference
       to their flat form on an extracted netlist, and fails a run on a nodeset to a missing node. The review
       measured 22 % less resistance for the fixed-width device. On the kit installed here its model is the
       generic device at w = 0.35 (459.3 kohm for 62.3 um at tt by either name), so R1 keeps its 62.3 um, and
       the extracted segments have l = 62.3.
     - tests/test_netlist.py (an extracted line with a dummy, width from the name, a generic line without w,
       a missing node). Rows drift_vref1/2, noise_vref1/2 and loop on the extracted layout.
   * - 10
     - The kit's MIM generator draws at most 30 x 30 um, so a 32 x 32 um Cf unit is drawn 12 % small and LVS
       fails.
     - serious
     - Cf is six 30 x 30 um units (about 10.9 pF) in spice/wardref.spice and in the layout. Start-up, mode
       settling, current and drift were rerun on the schematic before drawing (startup 0.072 ms and mode_settle
       105 us worst, runs/schematic.md).
     - LVS of signoff/wardref_layout.toml, and rows startup and mode_settle.
   * - 11
     - The circuit faults patched only the schematics, so once the rows ran on the extracted layout the GDS was
       unchanged and the faults check would fail.
     - serious
     - Each circuit fault patches the schematic and the layout script together (release_never_conducts: MR's
       gate on VSS; minimum_pfet_switches: every pfet drain switch at 1/0.15), and its build is
       ``make -B netlists layout``. Both faulted copies pass DRC and LVS.
     - The faults check of signoff/wardref.toml on the extracted layout: release_never_conducts fails idd_sleep
       (no live figure) and minimum_pfet_switches fails range_step (60 mV at ff_hot).
   * - 12
     - MPA and MPB are in wardref_core and each MPD copy in wardref_vgen, so a layout drawn leaf by leaf can't
       interleave the mirror, and the sink under F lies apart from M11.
     - serious
     - layout/wardref.tcl draws the matching groups as subcells (layout/pmos.tcl: MPA, MPB, both MPD copies and
       MB in one n-well with the four units in the centre; layout/nmos.tcl: M11, both sinks and MBN interleaved
       with M12 around them; layout/dfr.tcl: each D/F pair with its conducting units in the centre, and R1 with a
       dummy at each side), then the start-up, range switch and MIM arrays. LVS is flat, so the schematic keeps
       its five blocks.
     - LVS of signoff/wardref_layout.toml (flat, against build/spice/wardref.bare.spice).
   * - 13
     - With the wire loads out of spice/wardref.spice for LVS, a schematic run would have no wire loads.
     - moderate
     - The wire loads are spice/wireload.spice. make builds build/spice/wardref.bare.spice (LVS and the
       extracted runs) and build/spice/wardref.wired.spice (the same with the wire loads), and the schematic runs
       take the second with ``--schematic -D wires=wired``.
     - runs/schematic.md (``make record-schematic``), which the README's schematic column quotes.
   * - C1
     - ``signoff sim signoff/wardref.toml function --corner tt`` reported range_step as not measured, because
       0.0147 mV looks like a figure without its unit prefix.
     - moderate
     - The function bench lists range_step_mv in ``as_printed``.
     - Row range_step, met at tt alone (0.0147 mV on the schematic).
   * - C2
     - benches/loop.sp repeated the top level's wiring, so it did not test the product netlist and could not
       test the drawn one.
     - moderate
     - The loop bench is a command (wardref/loop.py) that adds the two injections inside the reference in a copy
       of the configured netlist and runs the deck once for each, with xdut instantiated as in every bench.
     - Row loop on the extracted layout (-9.6 dB worst, ff_hot); tests/test_netlist.py for the product of the
       halves and the injection lines.
   * - C3
     - The noise figure left out R1, whose behavioural body makes no noise in ngspice.
     - moderate
     - wardref/noise.py runs the noise deck on the netlist and on a copy with each segment's 4kT/R, made by an
       auxiliary resistor of the body's value shorted by a 0 V source whose current a CCCS copies across the
       segment. The judged figure includes R1, and the figure without it is printed beside it (193.0 and
       193.2 nV/rtHz at tt). With the copy's gain raised a thousandfold the figure rose to 7.7 uV/rtHz, so the
       sources act.
     - Rows noise_vref1/2; tests/test_netlist.py counts one source for each of the schematic's ten segments,
       checks the extracted form and fails a netlist without R1.
   * - C4
     - At tt VREF1 departs by 43 mV after the sleep-to-active edge and by 53 mV after the active-to-sleep edge,
       and VREF2 by about 3 mV. The settling row holds, but the wake-up comparator sees the step.
     - moderate
     - The function bench prints each output's largest excursion after each edge. The cause is the charge held
       on the switched drain nodes (doc/mode_edge_excursion.rst). In the first drawing the FX tracks ran beside
       VREF1 and the excursion up was 283 mV. The channel now shields VREF1 between the supply tracks, which gives
       75 mV up and 53 mV down at tt and 77 mV up at worst (ff_hot).
     - The excursion figures of the function bench at every corner (runs/signoff_run.txt).
   * - C5
     - runs/design_failures.sh edited schematic copies by line number, so its record broke when a schematic moved.
     - minor
     - Each case is a patch (runs/cases/, and the planted switch fault), applied to a copy of the project.
     - runs/design_failures.txt (``make design-failures``).
   * - X1
     - At the crossings of the ranges (``make crossings``), the drift bench on the extracted layout at ss with low
       R and C gave 11,204 ppm/C, because its ``dc temp`` sweep stepped onto the behavioural R1's false operating
       point (doc/drift_false_operating_point.rst).
     - serious
     - Each temperature is its own operating point from the live guess, which also sets RS and RT, and no figure
       is given unless every temperature is live. The crossing ss_cold_low_rc is a corner of
       signoff/wardref.toml, so every row holds there.
     - runs/crossings.txt (every bench at ff_hot_low_supply, ss_cold_low_rc and ff_hot_high_rc, on the schematic
       and the extracted layout, all rows met), and every row of signoff/wardref.toml at ss_cold_low_rc.
   * - 14
     - The sink under F sits at VDS = VREF and M11 at 0.40 to 0.51 V, so the sink carries 4.5 to 6.5 % less than
       M11, and VREF1 lies 1.5 to 1.8 mV above an ideal pair fed with M11's current.
     - serious
     - The model bench runs M11 with one sink unit, its drain swept about VREF, over current and temperature, and
       the model takes IF as the fitted ratio r(T, VREF, I) times the core current. The fitted ratio at 27 C,
       125 mV and 15 nA is 0.940 (ss_cold) to 0.944 (ff_hot).
     - Row model (err_mv at most 0.085 mV at every corner in both ranges); the ratio is printed as sink_ratio
       (runs/model_fault.txt).
   * - 15
     - A constant beta in [...] / (1 + beta) overstates VREF by 0.72 to 0.88 mV.
     - serious
     - The model solves VGS,D = VGS,F(VSB = VREF) + VREF with F's threshold fitted against its source voltage
       (wardref/model.py). The bench prints the first-order form's excess beside it, with the tangent at 0.12 V.
       On this kit its largest over 0 to 70 C is 0.68 to 0.76 mV, depending on the corner.
     - Row model; constant_beta_shift_mv in runs/model_fault.txt; tests/test_model.py checks the solved output
       against a value worked by hand and the fitted body effect against a synthetic curve.
   * - 16
     - F's unit narrowed from 3.25 to 3.1 um moves VREF1 by only 1.3 to 1.5 mV, so with the clean model's error a
       faulted design could pass and a clean one fail.
     - serious
     - The planted slip (tests/faults/follower_widened.patch) widens all ten F units to 3.5 um in the schematic
       and the layout script together, so LVS stays clean. The clean design's worst err_mv is 0.085 mV and the
       faulted one's 2.75 to 2.91 mV at every corner, so the shift is well beyond 1 mV plus the clean error.
     - The fault of signoff/wardref.toml (fails = "spec:model"); runs/model_fault.txt (``make model-fault``)
       records err_mv of both at every corner.
   * - 17
     - With wardref drawn as one cell, the flat netlist has no core, D or F to run alone, and fitting blocks
       from the compared netlist makes the model follow the circuit and hides the slip.
     - serious
     - The model bench writes its block decks as kit device lines at the model's own sizes, including only
       $SIGNOFF_HEADER, and uses $SIGNOFF_NETLIST only for the whole-circuit sweep.
     - tests/test_model.py checks that each block deck includes only the header, names no part of the reference
       and draws F at 3.25 um; the fault above shows that the slip is not followed.
   * - 18
     - err_mv compares only the curves without R1's coefficient, so a model that applies tc1 with the wrong sign
       or from 27 C keeps err_mv and prints a drift with the coefficient far from the transistors'.
     - moderate
     - The model applies tc1 and tc2 of the kit's model card from 25 C, at the corner's sheet resistance, to R1's
       body, and the bench compares it with the transistors' copy that carries the same coefficient
       (err_r1tc_mv). The datasheet quotes the transistors' run as the drift and the model's beside it.
     - Row model_r1tc of signoff/wardref.toml (at most 1 mV, worst 0.078 mV); tests/test_model.py checks the
       coefficient's sign and its 25 C reference.
   * - 19
     - On the first drawing VREF1 rose to 0.2025 V after the sleep-to-active edge at tt, outside its window, and 63
       of its 76 mV excursion was drawn coupling from full-length tracks of N11X, SX1 and FX beside it.
     - serious
     - The second drawing runs every track over its own devices only, puts a VSS track on each side of VREF1, VREF2
       and both D nodes, and keeps every switched net off the quiet ones (layout/wardref.tcl and the group
       scripts).
     - Rows mode_excursion_vref1 and mode_excursion_vref2 on the extracted layout (runs/corners.md), which hold
       each output's excursion whatever its source; the FX tracks are gone with the follower's drain switch.
   * - 20
     - A kick on VREF1 reached VREF2 at -48 dB on the first drawing, against -68 to -71 dB on the schematic,
       through tracks of generator 1 beside VREF2 and DN2.
     - serious
     - Generator 1 and generator 2 are separate cells with VSS between their nets, and VREF2 runs from its own pair
       to Cf with VSS tracks on each side.
     - Row kickback of signoff/wardref.toml (benches/kickback.sp, at most -66 dB at every corner and supply,
       extracted).
   * - 21
     - The 520 um MODE track reached only gates, with a metal3 antenna ratio of 3,910 against 400.
     - serious
     - MODE enters at the cell's right edge, where the range buffer sits, so its gate wire is a few microns long
       and needs no diode.
     - ``make antenna`` inside ``make check`` (Magic's check with the kit's rules), its planted fault
       tests/faults/mode_long_wire.patch, and the 'tool:' row in signoff/pending.
   * - 22
     - No matching group was common-centroid: the mirror's centroids lay 10 um apart, M12 sat 59 um from M11, and D
       and F lay in separate rows.
     - serious
     - Each group is an array whose unit map makes every device's ten units share one centroid, with the units
       adjacent at the centre (a cross-quad for the mirror and the NMOS array), dummies at every row's ends, a
       dummy row above and below the mirror in its n-well, and one lvt block over the F row.
     - tests/test_matching.py reads Magic's extraction of the drawn cell and checks centroids within 0.1 um, the
       sleep units within one pitch, the dummies at the row ends and the mirror's dummy rows; the planted fault
       tests/faults/mirror_units_swapped.patch must fail it.
   * - 23
     - Each corner was judged at one supply, and the drift at ss_cold_low_rc was 94 ppm/C at 1.5 V but 106.7 ppm/C
       at 1.95 V.
     - serious
     - Every locked row runs at 1.5, 1.8 and 1.95 V at each corner but the supply current's, and the project's own
       rows do the same.
     - The `at` of every row in signoff/wardref.limits.toml and signoff/wardref.toml; runs/corners.md.
   * - 24
     - The range step row read 0.014 mV on the nominal circuit, while over the mismatch samples the step has a
       sigma of 2.7 mV.
     - serious
     - The row is named range_step_nominal, and the README and datasheet give the step's sigma over the mismatch
       samples beside it.
     - Row range_step_nominal and its fault tests/faults/minimum_pfet_switches.patch; runs/montecarlo_tt.txt.
   * - 25
     - A model with no temperature behaviour at all met err_mv, because the output moves by under a millivolt over
       0 to 70 C.
     - serious
     - The model bench prints the model's box drift less the transistors' for each output, with and without R1's
       coefficient.
     - Row model_shape (at most 10 ppm/C) and the model-side fault tests/faults/diode_slope_constant.patch, which
       must fail it.
   * - 26
     - The first drawing was 65,434 um2 against its 20,000 um2 budget, with a channel and empty row space taking 63
       % of it.
     - moderate
     - The groups are stacked in rows with short channels between them, and Cf lies over the PMOS array and the
       pairs.
     - The goal on wardref.area_um2 in signoff/wardref_layout.toml.
   * - 27
     - The datasheet drew the supply current without R1's coefficient, stated mismatch in two ways, the lvt implant
       was 24 islands, and the README's size differed from the GDS.
     - minor
     - The supply current is drawn from the run with R1's coefficient, mismatch is stated once as run on the
       extracted layout, one lvtn block covers each F row, and every size is the one that signoff measures.
     - doc/datasheet.rst, doc/datasheet_plots.py, layout/pairs.tcl.
   * - 28
     - Splitting every D and F unit into narrower parts raised VREF by 4.3 mV and the drift to 349 to 460 ppm/C,
       and LVS, merging parallel parts, passed it.
     - serious
     - No unit is split. M12's units are drawn as single 14 um devices, and where the drawing uses fingers (the
       cascodes) the schematic has one instance a finger.
     - The device-list check of tests/test_matching.py, which holds model, W, L and count of every extracted kind
       equal to the schematic's.
   * - 29
     - model_shape stood at 8.85 of its 10 ppm/C, and rebuilding M12 from M11's unit would have moved it to 17.4
       ppm/C.
     - serious
     - M12 keeps its 14/4 unit, so the model's sizes are the drawn ones.
     - Row model_shape on the new drawing (runs/corners.md).
   * - 30
     - A pending row keyed wardref_layout:antenna stops signoff with SIGNOFF ERROR.
     - serious
     - The antenna row in signoff/pending is keyed outside signoff's NAME:CHECK form and its reason starts with
       'tool:'.
     - signoff/pending; ``make antenna``.
   * - 31
     - The range step's sigma under mismatch would only restate the sleep range's spread, the kick depends on the
       clock and the coupling, and the well distance cannot be equal in two dimensions.
     - minor
     - No sigma row; the kickback bench fixes 100 kHz and 15 fF; the well distance is a minimum with dummies
       between, a dummy row above and below the mirror and a dummy at each row's ends.
     - benches/kickback.sp, layout/pmos.tcl, and the well-dummies check of tests/test_matching.py.
   * - 32
     - A range change threw both outputs. On the second drawing VREF1 dipped 33 to 45 mV after the edge to the
       active range and rose 52 to 66 mV after the return, leaving 0.1 to 0.2 V at ss_cold and 1.5 V, and VREF2
       moved 2.0 to 6.3 mV for about 100 us. The extensions' switched drains carried charge into VREF and into the
       core's lines at each edge, and the core's share recovered at the sleep current.
     - serious
     - The follower extensions keep their drains on VDD and are switched at their sources, and so are the M12
       extensions, whose drains stay on PG. 1 pF on VREF1, 0.84 pF on NG and two more Cf units take what charge
       is left, and 20 fF from ACTB to PG gives PG part of the M12 sources' charge at once
       (doc/mode_edge_excursion.rst).
     - Rows mode_excursion_vref1 (at most 15 mV) and mode_excursion_vref2 (at most 2 mV) of
       signoff/wardref.toml, at every corner and supply on the extracted layout (worst 7.75 and 1.73 mV,
       runs/corners.md), with stretch rows at 5 and 1 mV, and mode_settle. The planted fault
       tests/faults/m12_drain_switch.patch puts the M12 switch back at the drains (VREF2 3.0 to 5.8 mV).
   * - 33
     - The cell cannot be turned off, so a shelved monitor still draws about 106 nA at tt.
     - moderate
     - EN (active high) is the sixth port. With EN low, OFF and ON from its buffer hold PG at VDD and NG, both
       DN lines, both outputs and K at VSS, and the MODE buffer is gated by ON, so every branch is off. C0 hangs
       from ON instead of VDD, so that ON's rise kicks K as a supply ramp does.
     - Rows idd_off, off_vref, startup_en, startup_en_active and startup_en_pulse (benches/enable.sp); the
       device budget in runs/off_budget.txt (``make off-budget``).
   * - 34
     - The layout scripts were 1,260 lines against the first drawing's 1,168.
     - minor
     - The moved switches and the new capacitors are drawn with the shared helpers (capacitor, plate_tab,
       mos_side), and the FX tracks and pfet switches are gone: 1,256 lines. The power-down's second device
       row in control.tcl brings them to 1,294.
     - signoff/pending (layout_script_lines), still open.
   * - 35
     - The NMOS array's sleep units lie a row apart, so in sleep M11 and each sink match across a row.
     - minor
     - None. The matching test's bound of one unit pitch holds, and the sleep-range spread is 2.3 % against 3 %.
     - tests/test_matching.py; runs/montecarlo_tt.txt.
   * - 36
     - A switch moved from an extension's drain to its source moves the charge share to the other edge: an open
       source refills through the device's own channel from its live drain.
     - serious
     - Each extension is switched where its own channel refills the floating node from a rail at the return to
       sleep: the sinks, diodes and mirrors at their drains (sources on VSS or VDD), the followers at their
       sources (drains on VDD). Only the M12 sources refill from PG, and CX balances that charge at the same
       edge. What is left at the edge to the active range is restored at the active current, and on VREF the
       closing follower sources give about what the closing sink drains take.
     - The charge table of doc/mode_edge_excursion.rst (``make charge``, runs/charge_schematic.txt) and the
       excursion rows above.
   * - 37
     - Staggered edges pull an output by nine units' current, about 135 nA, for as long as the sink and follower
       switches of one generator disagree.
     - serious
     - SF and SS of each generator share ACT and are both minimum-length nfets, so they change within one gate
       delay of each other, far under dV C / 135 nA (about 110 ns for 15 mV on VREF1's 1 pF, 210 ns for 2 mV on
       VREF2's 14.5 pF).
     - The excursion rows; the function bench drives MODE through a kit inverter with real edges.
   * - 38
     - K keeps a supply ramp's kick through power-down, so an enable bench that raises EN after the ramp is
       started by C0's old charge, and MK1 and MK2 draw tens of microamps from whatever holds PG and PC high.
     - serious
     - MKO (1/0.15, gate OFF) holds K at VSS while EN is low, and C0's top plate sits on ON, which is at VSS then,
       so a ramp with EN low leaves no charge on C0. The enable time is timed from EN's second rise, after the
       core has run and MR has emptied K.
     - Rows startup_en and startup_en_active; tests/faults/second_trigger_missing.patch (C0 back on VDD) leaves
       the core off after EN's rise and fails startup_en.
   * - 39
     - An always-on inverter with a pfet_01v8 at 1/0.15 leaks 12 to 30 nA at ff, 70 C, so the two buffers alone
       would miss the off current, and today's MODE buffer adds that much to the sleep current at 70 C.
     - serious
     - Every buffer pfet is 1/0.25 and every buffer nfet 0.5/0.5 or 0.42/4. With EN low at ff_hot and 1.95 V each
       buffer device carries 0.5 to 1.9 pA, under 8 pA together, of the 138 pA that the whole cell draws
       (schematic, runs/off_budget.txt).
     - Row idd_off; runs/off_budget.txt lists each device's current with EN low at ff_hot.
   * - 40
     - The new port breaks every instance written for the five-port cell ("Too few parameters for subcircuit
       type"), and the fault patches that the change touches would no longer apply.
     - moderate
     - The README and the datasheet give the port change. Every bench instantiates the six-port cell through
       benches/harness.sp and ties EN high through a kit inverter, as MODE is driven. Every fault patch was checked
       to apply to the new sources and to be caught by its row.
     - ``signoff run`` (every bench and fault); tests/test_views.py holds the Verilog view's ports to the LEF's.
   * - 41
     - An EN low pulse under 2 us, or a slow EN or MODE edge, can leave the core off for milliseconds or move the
       outputs past the excursion rows.
     - moderate
     - Conditions of use in the datasheet.
     - No row.
