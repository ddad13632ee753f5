Design review
=============

The plan was reviewed by three reviewers who had only the requirements and the plan, and a second
review of the plan and the specification added three cases. We keep every finding here with the
test or run that covers it. A finding whose part is not built yet says so, names the part, and
stands on signoff/pending under that part's row.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ``abc -liberty`` stops on the six target cells alone, so no design maps and the timed paths
       have no netlist.
     - high
     - Not built yet. sg13g2_nand2_1 and sg13g2_nor2_1 are in the cell list and the locked limits;
       mapping on whole libraries comes with the Yosys mapping part.
     - Pending rows etalonlib:liberty:sg13g2_nand2_1/typ/present,
       etalonlib:liberty:sg13g2_nor2_1/typ/present and plan:ops:yosys.
   * - 2
     - A 10 % check of pin capacitance against small-signal gate capacitance at a rail bias drops
       every pin. The design review's own run gave 4.7 to 5.0 fF at a rail against 6.72 fF charge
       over swing on inv_2 A; our figures for every pin are in doc/reports/pincap_typ.md
       (``make capcheck``).
     - high
     - Pin capacitance is charge over swing (pincap.sp) and is compared with the quasi-static
       charge, the small-signal capacitance integrated over a DC sweep of the input
       (pincap_qs.sp), within 5 %. A hand calculation from gate area catches a factor of 2.
       The receiver-capacitance half is not built yet (plan:char:receiver).
     - ``make capcheck`` (part of ``make check``);
       tests/test_measure.py: test_inv_2_pin_capacitance_against_quasi_static_charge,
       test_inv_2_pin_capacitance_against_gate_area (W and L read from the kit's netlist),
       test_pincap_check_halved_value_fails.
   * - 3
     - OpenSTA ccs_ceff with ``set_load`` never reads the current vectors, and with the shipped
       header and a SPEF pi net it stops with "VDD not defined in library".
     - high
     - ``voltage_map (VDD, 1.2)`` and ``voltage_map (VSS, 0)`` are written in the header now. The
       CCS check on a SPEF pi net is not built yet (plan:char:ccs).
     - tests/test_model.py: test_header_copies_units_thresholds_and_adds_voltage_map;
       pending row plan:char:ccs.
   * - 4
     - Sign-off set to simulate our own cut netlists lets a cutter bug (L doubled on the A1 nMOS
       of a21oi_1) flow into the library unseen.
     - high
     - signoff/etalonlib.toml sets no ``netlist``, so sign-off simulates the kit's SPICE. The
       unseen-point gate includes the kit's sg13g2_stdcell.spice, not the cut netlists, and its
       held-out points cover the four corner intervals of every state-edge. Every cut netlist is
       compared with the kit subcircuit device by device. The a21oi_1 fault comes with a21oi_1.
     - The kit step runs etalonlib.kit.compare_cut on every cut netlist; tests/test_kit.py:
       test_cut_netlist_matches_kit_device_by_device (all eight cells), test_doubled_length_fails
       and the other mutation tests; ``make unseen``; pending row plan:fault:a21oi-long-a1.
   * - 5
     - The transition was multiplied by the derate while the ramp divided by it, so a 30-70 ramp
       with derate 0.5 reported a 300 % error.
     - medium
     - One convention: trip-point time equals table value times derate, in
       etalonlib/measure/nldm.py (ramp_time, table_value). Rebasing is not built yet.
     - tests/test_measure.py: test_trip_point_time_is_index_slew_times_derate and
       test_swapped_derate_convention_fails_the_trip_point_time (ngspice, both edges);
       pending row plan:ops:rebase.
   * - 6
     - On xnor2_1 a default group made of the slowest delay and the largest transition matches
       no run, and its current vector fails the CCS waveform gate.
     - high
     - The writer takes delay and transition of a default group from the slowest state at each
       point, both from that run. The CCS waveform gate and the transition-gap report come with
       CCS and with xnor2_1 and mux2_1.
     - tests/test_model.py: test_default_group_takes_the_slowest_state_whole (both orders);
       pending rows plan:char:ccs and plan:char:states.
   * - 7
     - ngspice runs two threads whatever OMP_NUM_THREADS says; refinement was counted for one
       axis and one round; one make job per cell leaves cores idle.
     - high
     - ``.option num_threads=1`` in every deck template; refinement runs only in ``make grids``
       on committed grids; each cell's measure target runs a pool of one ngspice per core.
     - CI prints the deck count of each stage (``etalonlib decks``); deck counts and CI time are
       in the closing note of each issue.
   * - 8
     - The inverted-when fault patched the arc step but rebuilt only the model step; the mA fault
       named a copy that no target built.
     - high
     - ``when``, ``sdf_cond`` and senses are written by the model step from the side-state
       vectors stored with the measurements. The faults themselves come with their cells.
     - Pending rows plan:fault:xnor2-when, plan:fault:current-unit and the other fault rows.
   * - 9
     - inv_2 A to Y fall at 329 ps: successive load midpoints miss by -15.2, -10.5, -6.1 and
       -3.0 % (the design review's ngspice run), so three rounds of refinement drop inv_2 and
       buf_8.
     - high
     - Refinement is bounded by added points per axis (6), rechecks only new intervals, and
       seeds two loads below five times the smallest.
     - tests/test_grid.py: test_inv2_successive_midpoints repeats the sequence on a curve
       through the design review's inv_2 delays; ``make grids`` converged on all arcs of the
       three cells (grids/typ/, with its refinement log).
   * - 10
     - A round trip of every Liberty file under the kit root is 752 files and 412 MB, too large
       for CI. We counted the same with ``find $PDK_ROOT -name '*.lib'``, keeping files with a
       ``library (`` line.
     - medium
     - Not built yet. The parser reads the six shipped sg13g2_stdcell libraries and every file
       we write, and the writer gives back the typical library's text from its library group on.
       Comments are not kept, so no byte-for-byte round trip exists. The plan is to round-trip the
       six shipped libraries and every file we write in CI, and the rest as a score at review.
     - tests/test_liberty_parse.py: test_every_stdcell_corner_parses,
       test_typ_canonical_text_is_kit_layout; pending row plan:liberty:roundtrip.
   * - 11
     - Settling to 1 % and compressing to 1 % leave 0.01 % margin against the 2 % CCS charge
       bound.
     - medium
     - Every delay run ends only when each output is within 0.1 % of its rail. A deck that has
       not settled is run again with its stop time doubled, at most twice (three windows), and
       then fails. The charge check itself is not built yet.
     - tests/test_measure.py: test_unsettled_output_gets_a_longer_window (second and third
       window), test_output_that_needs_a_fourth_window_fails; pending row plan:char:ccs.

Second review
-------------

These cases were found by reading the plan; none was simulated here, because none of the parts
they concern is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Liberty has no unit of its own for internal_power energy, which is the capacitance unit
       times the voltage unit squared. Scaling 1 pF to 1 fF leaves 0.01 (pJ) as 0.01, read as
       fJ, 1000 times too small, and no check reads energy on the scaled copy.
     - high
     - Not built yet. Rule for the scale step: energy is a derived unit class (capacitance unit
       times voltage unit squared) and every internal_power value is converted by it; OpenSTA
       must report the same internal power from the original and the scaled copy.
     - Pending row plan:ops:scale.
   * - S2
     - The mean of receiver C1 and C2 always equals total charge over VDD, so swapping C1 with
       C2 or rise with fall passes the 5 % mean check and the factor-1.5 area check.
     - medium
     - Not built yet. Rule for the receiver check: at one point with clearly unequal values,
       C1 and C2 are compared separately, for rise and for fall, with a second simulation at
       the same slew, load and side state, within 5 %.
     - Pending row plan:char:receiver.
   * - S3
     - The plan lets CI characterise a sample of cells once CI passes 30 minutes, so a writer or
       grid change could break an unsampled cell and ship it with every gate green.
     - medium
     - CI characterises every cell of the library, and we keep all listed cells and corners in
       CI up to the 60-minute limit. If sampling is ever needed, every gate and a whole sign-off
       run on the full library before a release.
     - .ci/run builds the whole library with ``make lib`` and runs the gates on it; rule in
       doc/method.rst.

Checked and not faults in the first review: output overshoot inside the CSM table range, nand4_1
stacked nodes starting from the DC-settled state, interpolation error at a grid cell's centre
(1.35 times the edge midpoint error), the 2 ps maximum step, and sign-off's judgement of a group
without ``when``.
