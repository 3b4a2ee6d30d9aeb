Design review record
====================

The architecture was reviewed once before any design work. This page keeps the
project's own table of the findings, and for each one the test or run that
covers it today. Where that test does not exist yet, the row says so and names
the step of the architecture's order of work that brings it. You can rerun
every command named here from the root of a clone.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A plain GCNMOS with RC 0.2 us passes a 1 us ramp but lets VDD climb to
       3.18 V late in a 500 V zap. With RC 1 us it holds VDD but draws 16 to
       36 mA on the 1 us ramp.
     - high
     - The fastest supply ramp is 10 us. The 1 us ramp is the stretch row
       ramp_fast. The HBM bench runs until the source has discharged (2 us).
     - Not built yet. The ramp bench comes with step 2 and the hbm bench with
       step 5. The locked rows ramp, ramp_fast and hbm_vdd stand in
       signoff/pending until then.
   * - R2
     - A local clamp whose gate is coupled from the pad turns on with a 20 ps
       data edge (1.41 mA at W 300 um, C 0.3 pF).
     - high
     - The local clamps' gates sit on TRIG, coupled from VDD. The signal row
       measures channel current with a replica device.
     - Not built yet. The pad clamp comes with step 2 and the signal bench
       with step 5 (row signal, pending).
   * - R3
     - The pad's devices could not meet the window, 1 uA leakage and the
       capacitance limit at once with a dpantenna up diode.
     - high
     - The pad-to-VDD diode is the drain junction of a gated sg13_lv_pmos.
       The local clamp is sized within the leakage limit. A sizing study runs
       every row at every corner before layout.
     - In part. bc_up_diode_s and bc_up_diode_l are drawn as gated
       sg13_lv_pmos fingers, and the lvs check of ``make test`` matches each
       against a schematic with gate, source and bulk on VDD. The finger bench
       measures their leakage with PAD at 0 V and VDD at 1.32 V (rows
       finger_leak_up). The sizing study is step 2.
   * - R4
     - Five 80 um slices in a row made a 400 um wide macro, 2.5 times the area
       row.
     - high
     - bc_rx_pair is two 80 um columns, each a pad slice over a rail slice.
     - In part. bc_guard_ring is exactly one pad pitch wide, read from the
       kit's sg13g2_io LEF, and the generator test ``guard_ring_slices_abut``
       holds its rails to that width. The area and height rows wait for
       bc_rx_pair in step 4.
   * - R5
     - Capacitance at 1 GHz hides most of a diode's capacitance, because the
       reverse-fitted diode model's series resistance puts its corner near
       0.8 GHz.
     - medium
     - Capacitance is charge over swing (or a 10 MHz admittance). MOS drain
       and overlap count as device capacitance. The kit pad's iovdd is 3.3 V.
     - In part. The finger bench measures each finger's 0 V capacitance as
       charge over swing and compares it with a hand calculation from the
       models (rows finger_cap_*). The cap bench on the macro is step 4.
   * - R6
     - The planned corners never reached the worst point of the RC rows. One
       sizing passed the ramp row at every planned corner and drew 227 uA at
       ff, 125 C with wcs RC.
     - high
     - Corners ff_hot and ss_cold are added, and every row holds there too.
     - The locked limits hold all five corners, and ``signoff run`` runs every
       row of the finger bench at each of them. The RC rows themselves come
       with step 2.
   * - R7
     - One Via1 cut drops 3.0 V at 0.33 A, and a C-only extraction shows no
       resistance. A 2 um Metal2 strap passed a one-spacing table and failed
       M2.e.
     - high
     - rules/esd_current.toml gives current per cut and a resistance budget per
       path. Model and verifier hold width, run and array rules by name.
     - In part. The generator reads every rule value by name from the kit's
       rule file, including the array contact spacing Cnt.b1, the wide-metal
       spacing M1.e and the endcap M1.c1. Its cut placer switches to Cnt.b1
       for arrays of four by four and larger. The ESD current rules, the slice
       model and its verifier are step 3.
   * - R8
     - A dpantenna up diode was invisible to every bench (a PD zap peaked at
       2.794 V with it and 2.796 V without).
     - medium
     - The up diode is the gated PMOS junction of R3, present in every build.
     - The only up-diode cells are the gated PMOS fingers. No build offers a
       dpantenna.
   * - R9
     - With hbm_vdd failing on the clean design, the fault trigger_cap_tenth
       had no passing item to turn into a failure.
     - high
     - hbm_vdd must pass on the clean design before the fault is added.
     - Not built yet (step 5). The fault stands in signoff/pending as
       plan:fault:trigger_cap_tenth.
