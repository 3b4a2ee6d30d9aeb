Sizing of bc_rx_pair
====================

The library draws the circuit of the architecture's third version: each pad has
its local clamp, its VDD-to-pad clamp and its gated PMOS with the gate on TRIGB,
and the pair shares one GCNMOS rail clamp with its trigger inverter. The sizes
below were chosen by the sizing study, which you run with ``make study-sizing``.
It writes ``study/sizing/results.txt``, and the figures on this page are taken
from the run committed in that file, except the figures of the drawn cells,
which come from ``make test`` and say so where they are given. The study runs
schematic netlists with the kit's models at the five corners of the
specification, with the wiring of a stated floorplan lumped into each path.

Drawn sizes
-----------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Device
     - Drawn size
   * - Rail clamp
     - sg13_lv_nmos, W 500 um, L 0.13 um, 50 fingers of 10 um
   * - Trigger
     - cap_cmim 51.6 x 51.6 um (4.00 pF at tt), rppd 0.5 x 319.7 um
       (162.4 kOhm at tt), RC 0.65 us at tt, 0.52 to 0.80 us over the corners.
       bc_rail_clamp draws the capacitor as two cap_cmim of 36.5 x 36.5 um,
       one in each half, so that each fits in the 38 um band of the ring's vdd
       and vss rails, and the resistor as ten straight bars of 0.5 x 31.97 um
       in series, with a head at each end of each bar. At tt the hand figures
       of the trigger bench in ``make test`` give 2 x 2.004 pF of device
       (4.01 pF) and 163.7 kOhm for the drawn bars.
   * - Trigger inverter
     - sg13_lv_pmos and sg13_lv_nmos, W 10 um each, L 0.13 um
   * - Local clamp, each pad
     - sg13_lv_nmos, W 50 um, L 0.13 um, 5 fingers of 10 um
   * - VDD-to-pad clamp, each pad
     - sg13_lv_nmos, W 30 um, L 0.13 um, 3 fingers of 10 um
   * - Pad-to-VDD PMOS, each pad
     - one sg13_lv_pmos, W 120 um, L 0.18 um, 24 fingers of 5 um with shared
       drains, gate on TRIGB
   * - Down diode, each pad
     - dantenna, 2 x 2 um

In the study this is candidate ``v3_ng24``. It is the architecture's v3 starting
point with one change: the PMOS is one device whose 24 fingers share their
drains, where the starting point had twelve separate fingers of 10 um. Shared
drains halve the drain area on PAD, so the largest pad capacitance at ss falls
from 190 fF to 150 fF, 0.53 of the kit pad's at the same corner. The extracted
netlist of the drawn cell must therefore carry the shared drain area once.
Magic extracts bc_up_diode_x24 as 24 devices of W 5 um and gives each half of
every drain it shares, so PAD carries 22.8 pm2 and 129.1 um of drain, the
figures that this study simulated, and the finger bench holds the cell's PAD
capacitance to its hand calculation (row finger_cap_up_x24).

Why this candidate
------------------

The study compares the four circuits of the architecture and six variants of the
third one. The table gives the worst figure over the five corners of the rows
that decided the choice. A figure past its bound is marked over.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 12 12

   * - Candidate
     - PS, V
     - ND, V
     - oxide, V
     - off ratio
     - pad leakage, nA
     - capacitance ratio
   * - v2
     - 3.045 over
     - 3.442 over
     - 3.442 over
     - 1.565 over
     - 697
     - 0.624
   * - v2 with the VDD-to-pad clamp
     - 3.011 over
     - 2.928 over
     - 2.914 over
     - 1.325 over
     - 889.5
     - 0.688
   * - v2 with TRIGB
     - 2.906 over
     - 3.173 over
     - 2.964 over
     - 1.066 over
     - 697
     - 0.607
   * - v3, twelve fingers of 10 um
     - 2.903 over
     - 2.769
     - 2.892 over
     - 1.060 over
     - 889.7
     - 0.670
   * - v3, one PMOS of 24 fingers (drawn)
     - 2.759
     - 2.768
     - 2.748
     - 1.060 over
     - 910.2
     - 0.530
   * - v3, 24 separate fingers
     - 2.740
     - 2.768
     - 2.729
     - 1.060 over
     - 910.2
     - 0.671
   * - v3, rail clamp 560 um
     - 2.844
     - 2.722
     - 2.833
     - 1.049 over
     - 891.0
     - 0.670
   * - v3 with 24 fingers, RC 20 % longer, rail clamp 400 um
     - 2.895 over
     - 2.870 over
     - 2.884 over
     - 0.991
     - 910.4
     - 0.530

Only the candidates with both the VDD-to-pad clamp and TRIGB hold ND. Of those,
the drawn one has the lowest capacitance and the largest PS and oxide margins
that the models give. Separate fingers lower PS by 19 mV more but cost 40 fF on
the pad. The 560 um rail clamp draws 102 uA on the 10 us ramp, past its row.

Margins of the drawn sizing
---------------------------

Each figure is the worst over the five corners, from the runs without the
dantenna for the zaps (see Simulator limits below) and with the stock model for
everything else.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 30 14

   * - Row
     - Bound
     - Figure
     - Corner and case
     - Margin
   * - hbm_ps
     - 2.85 V
     - 2.759 V
     - ss
     - 91 mV
   * - hbm_ns
     - 2.85 V
     - 1.562 V
     - tt
     - 1.29 V
   * - hbm_pd
     - 2.85 V
     - 1.201 V
     - tt
     - 1.65 V
   * - hbm_nd
     - 2.85 V
     - 2.768 V
     - ss
     - 82 mV
   * - hbm_vdd
     - 2.0 V
     - 1.828 V
     - ss_cold
     - 172 mV
   * - hbm_oxide
     - 2.85 V
     - 2.748 V
     - ss, PADP's PMOS in the PS zap
     - 102 mV
   * - hbm_off_bv
     - 1.0
     - 1.060
     - ss_cold, PADP's local clamp in the PS zap
     - none, 6 % over
   * - leak_pad
     - 1000 nA
     - 910.2 nA
     - ff_hot, 125 C, PAD at 0 V
     - 89.8 nA
   * - leak_vdd
     - 10 uA
     - 8.909 uA
     - ff_hot, 125 C
     - 1.09 uA
   * - ramp
     - 100 uA
     - 91.64 uA
     - ff_hot, pads following VDD
     - 8.4 uA
   * - edge
     - 2 ns
     - 1.345 ns
     - ss
     - 0.66 ns
   * - signal
     - 100 uA
     - 0.666 uA
     - ff_hot
     - 99.3 uA
   * - cap_ratio
     - 1.0
     - 0.530
     - ss
     - 0.47

The PS, ND and oxide margins are not credited. Above a set current the PSP
model makes each finger's drain junction a fixed resistance, whatever its area,
so the forward current follows the finger count. At the same drain area the
study's junction table gives 252 mA with 12 fingers and 458 mA with 24 at ss,
and the same PMOS drawn with 12 fingers of 10 um gives 2.921 V in the PS zap at
ss. The kit gives no high-current junction data that could settle which is
right, so these rows stay open in ``signoff/pending``
(``plan:sizing:junction_model``) until a forward model of the drawn junction
exists.

Rows that no candidate meets
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 18 20 30 32

   * - Row
     - Drawn sizing
     - Best candidate
     - Cause
   * - hbm_off_bv (binding)
     - 1.060 at ss_cold
     - 0.991, v3 with 24 fingers, RC 20 % longer and a 400 um rail clamp,
       which breaks ramp (121 uA), PS (2.895 V) and ND (2.870 V)
     - Late in a PS zap at ss_cold TRIG falls below the local clamp's
       threshold at about 860 ns while PADP still sits near 2.1 V
   * - ramp_fast (stretch)
     - 89.9 mA at ff_hot
     - 88.5 mA, v2 with TRIGB
     - An RC near 0.65 us turns every clamp fully on during a 1 us ramp
   * - cap_ratio_goal (stretch)
     - 0.530 at ss
     - 0.530, the drawn sizing
     - At ss the pad holds 150 fF at its largest, of which the PAD route is
       14.5 fF, and the goal needs 142 fF

The capacitance figures count the PAD route but no wiring inside the cells. The
drawn cells put 43.9 fF of wiring on PAD (extracted netlists of ``make test``:
11.2 fF in bc_pad_clamp, 12.6 fF in bc_vdd_pad_clamp, 19.3 fF in bc_up_diode_x24
and 0.7 fF in bc_down_diode_s), which takes the largest pad capacitance at ss to
about 194 fF, 0.69 of the kit pad's. The binding row still holds, and the cap
bench of step 8 measures it on the macro.

Each of the three stands in ``signoff/pending`` with these figures
(``plan:sizing:off_bv``, ``plan:sizing:ramp_fast`` and
``plan:sizing:cap_goal``). The stretch rows gate nothing in sign-off, so their
rows are the project's own.

Wiring and its budget
---------------------

Every candidate except ``v3_bare_wiring`` runs with the wiring of the even
floorplan lumped into its paths. In each column, VDD and VSS run as straps of
32 um on Metal2 to Metal4 over the 137 um between the pad's devices and the
ring's rails, with 400 cuts at each end. The pad has a stack from the bond pad
with 70 cuts at TopVia2 and TopVia1 and 600 at each lower level, the rail clamp
has 1000 cuts to the rails, and PAD runs to the receiver on a 1 um Metal2 route
of 177 um. Each resistance is summed from the process specification's sheet and
via values at the corner's resistor case, with the metal temperature
coefficient, and a test sums the VDD strap by hand.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Pad stack, Ohm
     - VDD strap, Ohm
     - VSS strap, Ohm
     - Rail clamp, Ohm
     - PAD route, Ohm
     - PAD route, fF
   * - tt
     - 0.107
     - 0.171
     - 0.171
     - 0.018
     - 15.6
     - 12.0
   * - ss, ff_hot
     - 0.222
     - 0.298
     - 0.298
     - 0.040
     - 24.6
     - 14.5
   * - ff, ss_cold
     - 0.055
     - 0.106
     - 0.106
     - 0.010
     - 10.0
     - 9.6

The wiring costs about 0.1 V in PS at ss: the same devices without it give
2.802 V against 2.903 V. What each path can still take on top of the even
floorplan is its margin over the source's peak current at the worst corner.

.. list-table::
   :header-rows: 1
   :widths: 14 14 18 18 18

   * - Zap
     - Corner
     - Margin, mV
     - Source peak, A
     - Budget, Ohm
   * - PS
     - ss
     - 91
     - 0.318
     - 0.287
   * - NS
     - tt
     - 1288
     - 0.319
     - 4.04
   * - PD
     - tt
     - 1649
     - 0.319
     - 5.16
   * - ND
     - ss
     - 82
     - 0.318
     - 0.258
   * - VDD
     - ss_cold
     - 172
     - 0.319
     - 0.538

So the slices must not exceed the even floorplan's straps and cut counts by
more than about a quarter of an ohm on the PS and ND paths. The budget assumes
that the whole source current flows through the added resistance, which is true
at the pad stack and an upper bound on the straps, where part of it takes the
local clamp.

Decoupling
----------

The zaps hold 100 pF between VDD and VSS, as the architecture states. With
1 nF the drawn sizing gives 2.714 V in PS and 2.720 V in ND at ss, 45 to 50 mV
lower, and 1.706 V on VDD at ss_cold, 122 mV lower. The study prints both for
every candidate. The rows are judged at 100 pF.

Simulator limits
----------------

The models conduct only by forward bias and by channel current, because
snapback is not modelled. The kit's dantenna model is fitted for reverse bias,
and its forward current in a zap is under 1 mA.

The stock dantenna stalls some zaps, mostly at ff_hot and ss. The study runs
every zap twice, with the stock model (10 ns output step, trtol 50) and without
the dantenna, and takes the zap figures from the runs without it. Where both
finish, the dantenna changes a peak by at most 15 mV. The 38 runs that still
stall are listed by name under Failed runs in the results file, and the study
exits non-zero because of them.

Cross-checks
------------

Each kind of figure that sign-off will not simulate again is compared once with
a hand calculation or a second run, all at tt. Every ratio lies inside its
tolerance in the committed run.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure and its second calculation
     - Ratio
     - Tolerance
   * - HBM source peak into a short, over 500 V / 1.5 kOhm
     - 0.961
     - 10 %
   * - rppd resistance in ngspice, over the kit's rsh_rppd by hand
     - 1.000
     - 2 %
   * - cap_cmim capacitance in ngspice, over the kit's cap_carea by hand
     - 1.000
     - 2 %
   * - TRIG peak on the 10 us ramp, over slope times RC from the kit's values
     - 1.058
     - 20 %
   * - Rail clamp leakage in the macro, over the device alone (ff_hot, 125 C)
     - 1.035
     - 5 %
   * - Local clamp channel peak in the signal run, over a DC run at the same
       gate and drain voltages
     - 1.010
     - 10 %
   * - Edge time and peak of the VDD zap, over a run at half the time step
     - 0.977 and 1.000
     - 5 % and 1 %
   * - PADP capacitance at 0 V from the 10 MHz admittance, over charge over a
       10 mV step
     - 1.003
     - 5 %
   * - Oxide figure of the PS zap in ngspice, over the same from its waveforms
     - 1.000
     - 2 mV

The junction table has no second calculation of its own. The half-step run
checks the edge time's size but cannot catch a swapped sense.

Running the study
-----------------

``make study-sizing`` runs about 1100 ngspice runs, one thread each in its own
folder under ``build/study/sizing``, on six workers. The committed run took 17 minutes.
Its tests (``tests/test_sizing_study.py``) run in CI. The study itself does not,
because of its length.
