Design review
=============

This table holds the findings of the review of the IDAC6 plan (the santile
architecture) and of a second review of the same plan. Each row gives the
case that fails, its severity, the fix adopted or the reason for none, and the
test or run that covers it in the repository now, or "not built yet". Figures
in rows R1 to R6 come from the short ngspice runs of the first review, as
recorded under the same numbers in the design review of the IDAC6 plan.
Figures in rows S1 to S3 are worked out from the numbers of the plan. R7 and
R8 were found on the first landed layout.

.. list-table::
   :header-rows: 1
   :widths: 14 28 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The minimum-L cascode fault cannot fail the output-resistance row.
     - With M2 at L = 0.13 um the cell still gives about 20 times r_o of M1,
       which is 96 to 215 MOhm at tt, 85 to 135 MOhm at slow and 68 MOhm at
       ss, 1.08 V, -40 C. All of these clear the 50 MOhm limit, and no
       sensible width of M2 or length of M1 brings the figure under it.
     - high
     - L2 follows a written rule (Rout at least five times the limit at each
       corner and crossing) instead of least area, which would push L2 to
       minimum. The sizing study reports the minimum-L Rout beside the chosen
       cell. The fault entry is kept and, when it escapes, is listed as a miss
       with its figures and three recorded sizing attempts. M1 is not
       shortened and the bias margin is not cut to catch it.
     - benches/rout.sp, which signoff runs at tt, slow and fast and at the
       six crossings that signoff/idac6.toml adds as corners, with the
       [[fault]] entry of tests/faults/cascode_min_l.patch
       (fails = "spec:rout"). The sizing study (doc/sizing_study.py, page
       doc/sizing_study.rst) sets L2 by the rule and gives Rout with M2 at
       0.13 um beside three attempts at every point. The fault escapes all
       three and the fault run on the extracted cell, so it stays on
       signoff/pending as a listed miss with those figures.
   * - R2. Node X sits at 0.5 to 0.65 V rather than 0.45 V, and M2 leaves
       saturation at the cold crossing.
     - A 0.5 um by 0.13 um unit switch with its NWell on VDD lifts X to
       0.65 V at ss, 1.08 V, -40 C. With M1 held 0.10 V above saturation, M2
       is then 9 mV short of its saturation voltage and Rout drops to
       95 MOhm. A rout bench that fixes the drain at 0.45 V would report about
       twice the in-circuit Rout at slow.
     - medium
     - X is simulated at each corner and crossing. The unit switch is at
       least 2 um by 0.13 um, or each bit's switch NWell is tied to X. The
       sizing keeps M1 and M2 each 50 mV above saturation and W2 at least W1,
       and holds VBC above the saturation voltage of the bias sink at slow.
     - The sizing study simulates X at every point and keeps M1 and M2 each
       50 mV above saturation, W2 at least W1 and VBC above the sink's
       saturation voltage at slow; its table gives X and every margin of the
       chosen cell (a 4 um by 0.13 um unit switch, X at most 571 mV).
       benches/rout.sp sets X in the deck with the same switch at the three
       corners and the six crossings of signoff/idac6.toml, and the static
       and settle benches run on the extracted macro there too.
   * - R3. The guard-ring fault and LU.a.
     - If the ntap ring is the only well tie of a square 10 by 10 array of
       4.6 um sites, the centre P+ lies 23 um from it and the healthy array
       fails LU.a in the kit's deck. The planned LU.b check looks only at N+
       Activ outside NWell, which the PMOS array does not contain, so deleting
       the array's rings does not trip it. Deleting only the ptap ring trips
       nothing.
     - medium
     - The array is 4 by 16 active sites (6 by 18 with dummies), about 24 um
       on its short side. Deleting the array's ntap ring fails lvs, and a
       second entry fails drc on LU.a. Deleting the drivers' ptap ring fails
       drc on LU.b and the project's LU.b check. latchup.py also measures
       LU.a. idac6_unit is a single site inside its own rings.
     - idac6_unit and idac6_array each sit inside their own ntap and ptap
       rings. tests/faults/unit_ntap_ring_deleted.patch and
       tests/faults/array_ntap_ring_deleted.patch leave out the ntap
       diffusion of the cell's inner ring, each with one [[fault]] entry that
       fails lvs and one that fails drc on LU.a, and signoff's fault check
       catches all four. santile/rules/latchup.py measures LU.a and LU.b on
       every built cell in CI (doc/primitives.rst, "Own rule checks"), and
       tests/test_latchup.py shows it failing LU.a on the array's ring
       fault and LU.b on tests/faults/pair_ptap_ring_deleted.patch, which
       signoff's fault check catches on lvs and on LU.b as well. The
       drivers' ring fault (R11) is caught the same way, on lvs and on LU.b
       of idac6_drivers.
   * - R4. The sizing expressions as first set up cannot agree with ngspice.
     - The common-source row of M1 with R_D set to the resistance into the
       source of M2 gives 0.663, which is the gain to the drain of M1. The
       gain from VBP to the 5 kOhm output is 0.0453. Coding R_F open as inf
       gives 0 x inf = NaN. A two-point .op with a 50 mV step reads 125 MOhm
       at slow where .ac gives 149 MOhm. A VBC bench with 5 kOhm directly on
       the drain of M2 biases M2 at 0.9 V instead of 0.33 V.
     - medium
     - The VBP gain is the common-source row of M1 times the common-gate row
       of M2. Open and shorted elements are coded as their limits. Two-point
       steps are 5 mV or less, and operating points are taken in circuit with
       the switch in place.
     - santile/analysis/expressions.py codes every row of "Generalized Gain and
       Impedance Expressions for Single-Transistor Amplifiers", with each
       open or shorted combination it accepts as its own form (the others
       are refused by name), and
       tests/test_expressions.py holds each against a nodal solve, with
       R_F open and R_S = 0 cases. tests/test_sizing.py holds Rout, the VBC
       gain and the chained VBP gain against ngspice .ac of the same circuit
       within 5 % at every point, with operating points taken in circuit.
   * - R5. Plain inverter pairs break before make on one edge.
     - When the first inverter drives the OUTP gate and the second drives the
       OUTN gate, a falling D turns one switch off an inverter delay before
       the other turns on. At slow, 32 uA into about 55 fF raises X of the MSB
       by about 58 mV for 0.1 ns, beyond the margin of M2, and puts about
       3.2 fC (0.5 LSB of glitch) on the output. Settling still passes.
     - low
     - The true and complement paths are matched in delay and the last stages
       pull down harder than they pull up, so the gate signals cross below
       VDD/2. The crossing is checked on both edges.
     - The drivers end in cross-coupled NORs whose gates cross near VSS. The
       settle bench runs the mid-scale carry both ways on the extracted macro
       and prints the MSB's gate crossing on each edge: 11 to 50 mV over the
       corners of signoff/idac6.toml, with OUTP settled in at most 8.25 ns
       and glitch charges of -5.22 to 2.83 fC (IDAC6 settling, Results). The
       clean-clone CI run at cce320f reads the same: settling 6.85 to
       8.25 ns, the higher crossing 13.8 to 50.3 mV by corner, glitch
       charges -5.22 to 2.83 fC, and OUTP's largest excursion -58.0 mV (fast,
       up edge), which the handover study traces to the switch gates'
       coupling and which none of its adoptable candidates lowers
       (doc/handover.rst).
   * - R6. The stretch SFDR row ran at three corners, and CI time had no
       budget.
     - The locked sfdr row named no corners, so a 256-code transient of 2 to
       8 minutes would run three times. The static bench as 64 separate
       operating points takes about 25 s a run, over 43 runs.
     - low
     - The sfdr row is measured at tt only, a change to the locked table that
       eases no limit. The static bench is one DC sweep of a decoded code
       source, and the sine bench uses steps of 1 ns or more. The halved-MSB
       fault aims at the nominal dnl row. CI time is a row of the budget
       table, and one whole run is timed on two cores before a bench lands.
     - The locked specification already names tt as the only corner of the
       sfdr row. The README records a whole CI run timed on two cores for the
       benches built so far. The static bench and the halved-MSB fault came
       with the DAC top. The sine bench runs at tt only, 1 min 39 s for one
       run (``signoff sim signoff/idac6.toml sine --corner tt`` at b98de3e);
       its steps follow S1, not the 1 ns of the fix. A whole CI run with it
       took 29 min 41 s on two cores (``bash .ci/run`` on a clean clone of
       f58f134).
   * - S1. The sine bench as planned cannot see glitches or skew between the
       bit drivers.
     - The plan samples the output only at code ends. If bit 5 switches 2 ns
       late, each mid-scale crossing carries a pulse of
       32 uA x 5 kOhm x 2 ns = 0.32 nVs. On a 1 MHz sine this gives roughly
       1.3 mV of odd harmonics against 157 mV (about 42 dBc, under the 45 dBc
       row), and settling still passes.
     - medium
     - SFDR is computed over 0 to 10 MHz from the whole output waveform,
       resampled uniformly at a step short enough to resolve glitches, not
       from code-end samples. The six drivers must be matched in delay, and
       the settle bench is to report driver skew.
     - The sine bench resamples the whole OUTP waveform at 10 ps and takes
       the SFDR over 0 to 10 MHz (doc/sine.rst): 49.165 dBc at tt, against
       49.07 dBc for an ideal staircase of the same codes
       (``signoff sim signoff/idac6.toml sine --corner tt`` at b98de3e).
   * - S2. The worst supply and temperature crossings are run only with the
       rout bench.
     - ss, 1.08 V, -40 C and ff, 1.08 V, 125 C are not corners of the table.
       The plan runs them once with the shortest bench (rout, with X held for
       .ac), which cannot show INL lost when the switch leaves saturation,
       nor slow settling.
     - medium
     - The static, rout and settle benches run on the extracted macro at each
       crossing against the same limits, before each release and after any
       change to the circuit or the layout.
     - signoff/idac6.toml adds the crossings (ss, 1.08 V, -40 C; ff, 1.08 V,
       125 C; slow and fast transistors with the opposite RC extremes; sf and
       fs) as corners, so every row, rout, static and settle alike, holds
       there on the same limits in every CI run. The static and settle
       benches run on the extracted macro at every crossing.
   * - S3. The VBP and VBC bias loop may start only from leakage.
     - If the PMOS copy of IREF that feeds the VBC branch is an ordinary unit
       cell with its cascode on VBC, then once VBC has risen with VDD all the
       cascodes are off and nothing pulls VBC down, worst at -40 C. The
       planned benches all start from a solved operating point, so none of
       them shows it.
     - high
     - The bias copy is taken from a source device with no VBC cascode, or a
       start-up device is added. A transient bench ramps VDD and IREF from
       zero in both orders at each corner and crossing.
     - The bias study judged a replica branch whose copy is a source device
       with no VBC cascode (doc/bias.rst), and the chosen bias is a resistor
       in the reference path, which holds no loop. The start-up bench ramps
       VDD and a kit-mirror sink from zero in both orders, and from VBC held
       at VDD, at every corner and crossing: OUTP comes within 1 LSB 1335 to
       1702 ns after the later ramp (``bash .ci/run`` on a clean clone of
       6023882; rows startup_time and startup_pins).

   * - R7. Six rows of the first site break LU.a.
     - The first site, M1 above M2 in 3.27 by 6.69 um, makes six rows 40 um
       high, so with the ntap ring as the only well tie the middle P+ lies
       past the kit's LU.a of 20 um from the nearest tap.
     - medium
     - The array is turned, so its short side is six site widths. The site
       is 3.89 by 10 um (M1 0.7/3 um over M2 2.1/0.3 um; doc/unit_array.rst,
       from its run at 6a0156b), and the inside of the array's ntap ring is
       28.32 um across (the drawn width that tests/test_array.py holds), so
       no P+ lies more than 14.16 um from the ring (``make rules`` in the
       clean-clone CI run at 1c6acca). idac6_unit is the same site in its own
       rings, so rout measures the array's device. unit_array refuses a
       short side past twice LU.a before it draws anything. A tap row
       inside the array is not used, because the ring fault would then
       escape.
     - signoff's drc of idac6_array and idac6_unit (LU.a passes on both), the
       array ring faults above, the bad-input tests of unit_array, and the
       own LU.a figure of the array (doc/primitives.rst).
   * - R8. A lone guard ring cannot pass LVS.
     - guard_ring_ptap and guard_ring_ntap hold only tap PCells, which
       extraction treats as wiring, so signoff's lvs reports a schematic
       without a device, and two 'tool:' rows stood on the pending list.
     - low
     - The ring is signed off around devices: matched_pair_n in a ptap ring,
       and the mirrors, idac6_unit and idac6_array in an ntap ring in their
       NWell inside a ptap ring. The lone ring cells left the sign-off
       library and keep their own check.
     - lvs and drc of the five ringed cells in signoff, the four ring faults
       above, and ``make rings`` (santile/rules/ring.py) on the lone ring
       cells, which CI runs before the sign-off.

   * - R9. A resistor bias loses the headroom margin, and the rout row
       cannot see it.
     - The kit's high-resistance poly spans about 1020 to 1700 Ohm/sq and
       drifts about -2300 ppm/K, so IREF times R set to 160 mV at tt becomes
       95 mV at ss, 125 C with bcs and 233 mV at ss, -40 C with wcs. M1 then
       loses about 65 mV of margin hot and M2 about 73 mV cold. The rout row
       on idac6_unit takes VBP and VBC from its testbench, so it passes
       whatever the macro's bias does.
     - high
     - The bias study judges the rhigh and rppd resistors and a replica
       branch by their least margins at every corner and crossing and over
       40 mismatch samples. It picks rppd 0.5 by 302.1 um (least margin
       60 mV, at ff_hot, against 24 mV for the best rhigh and 49 mV for the
       best replica; doc/bias.rst from its run at 0d383c0). The bias bench
       reads the margins, the bias current and bit 0's output resistance
       with the macro's own bias, on the extracted array, bias and switches.
     - benches/bias.sp and the rows bias_margin_m1, bias_margin_m2, their
       40-sample rows bias_margin_m1_mc and bias_margin_m2_mc, bias_current
       and bias_rout of signoff/idac6.toml, at every corner and crossing.
       doc/bias.rst repeats the rhigh case on this kit (95 mV at ss_rc_fast
       and ff_hot, 231 mV at ss_cold and ff_rc_slow).
   * - R10. Make before break was checked against the wrong threshold.
     - The on switch has its source X at 0.5 to 0.65 V and its gate at VSS.
       With both gates at a crossing of 0.4 V, X must rise by about that
       much for either switch to conduct, far past M2's margin, so a
       crossing under VDD/2 still lets both switches go nearly off for part
       of every edge.
     - medium
     - The driver bench prints the crossing against X less the switch's
       threshold, the peak rise of X and the least sum of the pair's
       currents during each edge. The drivers delay the edge that turns a
       switch off.
     - The driver bench and its rows (doc/drivers.rst). The drivers' output
       NORs are cross-coupled, so each gate rises only after the other has
       fallen; the worst crossing is 22 to 74 mV by corner (CI at
       224975c). The crossing row is unmet at every corner and stands on
       signoff/pending: the unit switch
       carries its current in weak inversion, so X less its threshold is
       -28 to -82 mV and no crossing at or above VSS lies under it. The peak
       rise of X is at most 13.4 mV. The handover study (doc/handover.rst)
       tried a reduced gate swing, a narrower switch, capacitance on X and
       weaker pull-ups; its best crossing margin was -55.1 mV, and the row
       is out_of_reach in signoff/idac6.toml with those attempts.
   * - R11. The drivers' ptap-ring fault may escape in the macro.
     - LU.b asks only for some substrate tie within 20 um of N+. In the
       macro the switches' or the array's ptap ring may lie within 20 um of
       the driver NMOS, so deleting the drivers' own ring trips nothing, and
       LVS sees one substrate net either way.
     - medium
     - The fault's entries judge idac6_drivers, a signed-off cell whose ring
       is its only substrate tie (lvs and LU.b), and the own LU.b figure of
       the macro is printed beside it.
     - The two fault entries driver_ptap_ring_deleted (lvs:idac6_drivers)
       and driver_ptap_ring_deleted_latchup (drc:idac6_drivers/LU.b), and a
       test in which the own LU.b check fails on the patched copy. In the
       macro the own LU.b measurement (santile/rules/latchup.py, as
       `make rules` runs it, on the layout of ea31668) puts the worst N+
       7.07 um from a substrate tie, the same distance as in idac6_drivers,
       since the drivers' own ring is still the nearest tie.
   * - R12. An ideal IREF sink makes the IREF-first start-up order
       meaningless.
     - With VDD at 0 V an ideal 1 uA sink drives the IREF pin toward
       -1 uA/gmin (about -0.6 V with a resistor bias), which no on-chip sink
       can reach, so the bench passes whether or not start-up works.
     - medium
     - The start-up bench models the user's sink as a kit NMOS mirror fed by
       an ideal current, fails if any pin leaves -0.3 V to VDD + 0.3 V, and
       adds a case that starts with VBC at VDD.
     - benches/startup.sp does so (doc/startup.rst). Every pin stays at least
       284.7 mV inside that window at every corner, and the case from VBC at
       VDD is the slowest, 1702 ns at slow (the same CI run as S3).
   * - R13. Drivers padded to the MSB's load draw 13 to 18 uA in use.
     - Padding every gate node to the MSB's load of about 0.2 pF costs about
       0.3 pC a toggle. A full-scale sine at 20 MS/s toggles 2 to 3 bits a
       sample, so the macro draws 80 to 86 uA while running, which the DC
       supply row never sees.
     - medium
     - Each driver's last stages are scaled with its own bit's switch, and
       the sine bench prints the average supply current beside idd_max_ua.
     - Every stage of bit k is 2^k unit stages wide plus its own wiring
       (doc/drivers.rst); nothing is padded. The sine bench prints
       sine_supply_ua, 69.2 uA at tt against 64.0 uA at the operating point
       of one code and an idd_max_ua of 63.99 uA, so under this sine
       switching costs about 5.2 uA (the same run as S1); the sine_supply
       row holds it to 80 uA. A code stream that toggles every bit at every
       update draws more than 80 uA, which no bench runs.
   * - R14. A first stage with an NMOS mirror load cannot turn the PMOS
       output device down at code 0.
     - The first stage's output is the drain of a PMOS input device, which
       stays under the pair's source at about 0.6 V, so the output device's
       gate never comes near VDD less its threshold. In unity gain with an
       ideal 4 uA tail and 2 uA sink, OUT at code 0 lies 82 mV above VREFN at
       tt, 170 mV at ff, 1.32 V, -40 C and 44 mV at ss, 1.08 V, 125 C.
     - high
     - The first stage is a PMOS-input folded cascode whose output O1 sits on
       a cascoded PMOS mirror one gate voltage under VDD, chosen over a
       current-mirror OTA by the buffer study (doc/buffer.rst), with the
       supply held to its 11 uA row.
     - The buffer bench's buffer_zero row at every corner: OUT less the input
       at 20 mV is +0.41 to +1.69 mV on the extracted cell (``signoff run``
       at 45da793). The study's plain stage of this finding, with the kit's
       bias in place of ideal sources, puts it 11.8 to 166.2 mV above the
       input (80.7 mV at tt). The static bench's zero_error rows on the
       macro are not built yet (signoff/pending).
   * - R15. The handover study's well-on-X candidate makes the kick worse,
       and its bias check misses the corner extremes.
     - The MSB pair passes about exp(-kick/33 mV) of its current, so the
       50 % row needs a kick under about 23 mV. As built the kick is 154 mV
       in a schematic-level run; with the switch NWell on X it is 169 mV,
       because the gate couples to the well in weak inversion. Halving the
       switch raises X by 24 to 32 mV against M2's least mismatch margin of
       53.8 mV at slow, which no row sampled.
     - medium
     - The study adds a charge-cancelling candidate, records the well-on-X
       attempt as one that makes the kick worse, and adds 40-sample M1 and
       M2 margin rows at ff_hot and slow before it judges any candidate that
       moves X.
     - The rows bias_margin_m1_mc_ff_hot and bias_margin_m2_mc_slow: 55.70
       and 52.61 mV (``signoff run`` at 89cbdcb). doc/handover.rst runs
       eight candidates on the extracted cells at every corner. With the
       NWell on X the MSB's dip on the extracted cells grows from 128 to
       148 mV and the pair current falls to 0.2 %. The half-width switch
       leaves M2 22.3 mV at slow, which the new row would fail. Charge
       cancellation reaches 16.2 % but lifts X by 68.9 mV, past
       driver_x_rise. No candidate meets the pair row without breaking a met
       row, so it is out_of_reach with three of the study's attempts. The
       MOS capacitor on VBC (HD2 -51.8 to -57.5 dBc) was drawn and not
       adopted: its devices reorder the mismatch draws, and the M2 row at
       slow then read 49.84 mV, a margin 2.8 sigma above its limit.
   * - R16. The STRING6 tree's ring fault escapes in the macro.
     - The tree sits beside the divider's taps, whose ptap ring lies within
       20 um of the tree's NMOS, so deleting the tree's ring leaves LU.b
       passing and LVS with one substrate net, as in R11. The same holds for
       a buffer whose bias keeps a ring apart from the buffer's.
     - medium
     - The tree and its drivers, the buffer with its bias, and the R2R6
       switches with their drivers are each one signed-off cell whose ring
       is its only substrate tie; each ring fault is judged on its cell.
     - For the buffer: r2r6_buffer holds its bias inside its one ptap ring,
       and the fault buffer_ptap_ring_deleted is caught by
       lvs:r2r6_buffer (eight NMOS bodies on an untied substrate) and by
       drc:r2r6_buffer/LU.b (30 markers) in ``signoff run`` at 45da793. The
       R2R6 switches and the STRING6 tree are not built yet.
   * - R18. The measurement layer reaches a block.
     - The static post's module imported the systematic-DNL module, which
       imported the IDAC6 package, the placer and the sizing, and the driver
       edge figures took their bit count from the IDAC6 drivers; the settle
       and start-up posts imported the edge module. R2R6's static post would
       then have imported IDAC6.
     - low
     - The package is layered: ground (kit, geometry, errors), measure,
       layout, analysis, rules, then one package a block. The endpoint DNL
       and INL and the worst-code search live in santile/measure/static.py,
       every measure function takes the bit count, band and edges as
       arguments, and the IDAC6's own bench facts are in
       santile/idac6/benches.py, which the posts pass in.
     - tests/test_layers.py imports every module of santile/measure/ in a
       fresh interpreter and finds no block, layout, analysis or rules module
       loaded, and reads the imports of every module of santile/ for one
       that reaches a higher layer or another block, with planted cases of
       each.

Findings R1 to R6 came from the review of the plan before any design work,
in which each case was run briefly on the kit's models. S1 to S3 came from a
second reading of the plan and the specification, with nothing simulated, and
each holds for the plan as written. R9 to R13 came from the review of the
DAC-top plan (bias, drivers, macro floorplan, static, settle and startup
benches). R14, R16 and R18 came from the review of the voltage-DAC plan and
the package layers, and R15 from the same review of the handover study.
