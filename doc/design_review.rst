Design review findings
======================

We keep here every finding raised against "CISLA architecture", with the
case that fails, how the design answers it and the test or run that
covers it. A finding is closed only when that test has run and passed.
Until then the row names the part that brings the test. Only the
template row points at checks on cells that are being built now.

Review of the plan
------------------

These are the findings of "Design review of the CISLA architecture", with
the closed vertical budget of its section "Budgets that closed" as row T.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Full match read as MISS
     - At tt, with all eight search pairs active and the word equal to the
       key, the clocked reference device injects 0.25 to 0.3 fC onto MLR
       with nothing to match it on ML. The full match hangs near 0.58 V for
       about 400 ps and then resolves as MISS.
     - high
     - A non-conducting replica of the reference stack on ML. The
       search-gated device sits next to the line in both the compare pair
       and the dummy pair.
     - The word's case list runs the full match first. On the extracted
       ``cam_word`` the full match steers 397.9 mV at tt and 297.2 mV at
       ss, and at least 135.2 and 91.8 mV under 30 mismatch samples at
       each corner, with no wrong evaluation (``ph_eval`` and
       ``ph_margin`` in ``make check``, ``cam_word`` notes). It is the
       weaker case, and its margin hangs on the routing (G2).
   * - 2
     - CI budget does not close
     - Characterising the macro, the word, the comparator and the latch
       with 5 by 5 tables and bisected constraints costs about 1,550
       core-minutes, and the planned ``signoff run`` about 460 more,
       against 45 minutes on 8 cores.
     - high
     - Budget in core-minutes from measured run costs. One thread per run
       and one ngspice process per table. Mismatch samples and macro
       constraints on the word. The upset campaign on the smallest netlist
       behind a 100 fC screen.
     - In part. The characteriser prints its predicted core-minutes from
       the measured cost of each run before it starts and the measured
       ones after, one ngspice process a table. One whole CI run held to
       2 cores took 125 s (the results notes). The cost of one
       ``ph_word`` run, of the word's characterisation and of the macro
       come with ``cam_word`` and ``cam8x8``.
   * - 3
     - ``dcsl_mag3`` current difference vanishes
     - At ss with minimum-length unit legs, A = B = 7 compares 7.5 units
       with 7. The saturated T5 and T9 set the branch current and cut the
       7.4% leg difference to between 0.84% and 3.1%, so about one mismatch
       sample in five resolves wrongly.
     - high
     - Long narrow unit legs whose full-scale current is at most a fifth of
       what T5 and T9 pass. Legs of L = 1 um gave 3.6% at ss, so they are
       longer still.
     - Not built yet. Comes with ``dcsl_mag3`` (row ``mag3_diff`` on
       ``mag3_paths.min_diff_pct`` at tt and ss, then ``mag3_margin``).
   * - 4
     - Reference path ratio is 1.74, not 2
     - At ss the bare stacks conduct 53.3 and 27.1 uA, but the four-high
       paths through T5 and T9 or T8 and T11 conduct 36.9 and 21.2 uA. The
       one-bit mismatch then steers with 15.7 uA against 21.2 uA for the
       match.
     - medium
     - The margin is defined on the whole paths, and the reference is
       sized for a path ratio of 1.8 to 2.2 at tt and ss.
     - ``ph_paths`` on the extracted ``cam_word`` gives 86.77 and
       46.14 uA at tt (ratio 1.88) and 46.33 and 23.02 uA at ss (2.01),
       row ``ph_path_ratio`` in ``make check`` (``cam_word`` notes). The
       schematic word gives the same currents.
   * - 5
     - Latch decides on charge sharing, not on the tree
     - At ss the clamped 28 fF match line pulls OUT and OUTB equally to
       about 0.62 V within 50 ps, while the tree has steered about 30 mV.
       Against a latch offset sigma near 25 mV the result is left to
       mismatch.
     - medium
     - ENL enables the latch foot after the tree. T2, T3, T6 and T7 are
       sized for an offset sigma below a quarter of the steered difference
       at ENL. The capacitances of ML and MLR are compared.
     - In part. The lines of the drawn word carry 71 fF (W9), and the
       gate starts to decide before ENL, through T2, T3, T5 and T8 (G1).
       On the extracted ``cam_word`` ENL trails ENT by 630 ps at tt and
       1068 ps at ss, and the full match steers 397.9 and 297.2 mV
       against four latch sigmas of 39.1 mV. No sample of 30 decides
       wrongly at tt or ss (``cam_word`` notes), nor on the schematic
       word (``dcsl_sense_ph`` notes). ``ml_balance`` bounds ML less MLR
       within 2168 aF and the coupling between them (balance notes).
   * - 6
     - Clamp overlaps the enabled tree on slow CLK edges
     - With the clamp on CLKB and the tree and latch foot on CLK, at ss
       both conduct together for about 120 ps at a 0.5 ns CLK slew and
       about 0.5 ns at 2.5 ns. The outputs droop by 0.3 to 0.5 V with no
       difference and the latch resolves on its offset.
     - medium
     - Local phase generator (CLKB releases the clamp, then ENT, then ENL).
       The gate states its largest CLK slew, which caps the Liberty index
       and ``max_transition``.
     - On the schematic word of the third sizing, slews of 0.05, 0.5 and
       2.5 ns at tt and ss, nominal and under 30, 10 and 10 mismatch
       samples, gave no wrong evaluation, and the steering and the ENT
       to ENL delay hardly moved. The gate states 1.3 ns, where the
       word's Liberty index stops (``dcsl_sense_ph`` and characterisation
       notes). The extracted gate in the same word gave no wrong
       evaluation at 0.05 ns (the ``word`` stage of ``make check``), 0.5
       and 2.5 ns, at tt and ss without mismatch.
   * - 7
     - Balance tolerance set from one side only
     - Extra capacitance on OUT helps the full match, so a study that steps
       OUT alone finds its threshold in the one-bit mismatch. A layout with
       OUTB heavier by that tolerance passes the check and fails the full
       match, and a stub on OUT alone does not show it.
     - medium
     - Step each output in turn, take a quarter of the smallest failing
       imbalance, and plant a stub on each output. The plan's section
       "Balance of OUT and OUTB" names the harmed cases the wrong way round
       (S1).
     - In part. The balance study steps each output and both lines at tt
       and ss and sets ``ph_balance`` to 742 aF either way, from the
       2.969 fF on OUT that slows the far-end mismatch by a fifth (balance
       notes). The drawn gate misses it, OUT 1368 aF heavier, pending
       ``cisla:spec:ph_balance``. The stub faults need a gate that passes
       the row, pending ``unbuilt:fault:output_stub`` and
       ``unbuilt:fault:output_stub_b``.
   * - 8
     - Critical charge undefined without strike times
     - A DICE node gating the data device of a matching bit's active
       compare stack survives 100 fC struck upward 1 ns before CLK rises,
       but 3 to 5 fC struck 30 ps before the edge locks in MISS. Both
       strikes are "before evaluation".
     - medium
     - Fixed strike offsets from both CLK edges. The least bracketed charge
       is reported with its offset, and storage flips apart from
       search-result flips.
     - Not built yet. Comes with the upset campaign (one DICE node at two
       offsets).
   * - T
     - Template vertical budget
     - The stack closes at exactly 5.04 um with no slack, so any
       rule-driven item that grows comes out of device width. pSD.i and
       pSD.j cost more than first counted.
     - closed
     - None needed. The template puts both poly pads against the middle
       bars and ends the PMOS pSD at pSD_d1 from the top bar, which leaves
       1.06 um for fingers in both zones. Wider devices are folded, and
       ``inv_x1`` draws its PMOS as one 1.06 um finger in 4 sites.
     - signoff's ``drc``, ``abutment`` (every pair and flip), ``lvs`` and
       ``lef`` on ``inv_x1``, ``tie``, ``tap`` and the fill cells, in
       ``make check``, and the template unit tests.

Second review of the plan
-------------------------

These cases came from reading the plan and the specification. We worked
each one by reasoning about the circuit against the plan's sections "DCSL
sense gates" and "The CAM bit" and against "Differential Current Switch
Logic: A Low Power DCVS Logic Family", section "Differential Current
Switch Logic", and simulated none of them. All five hold. The fix column
gives the rule the part must follow, and the test column the check it
brings, or its key on the pending list where the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - S1
     - The balance study pairs each step with the case it helps
     - Holds. OUT and OUTB start at VDD and the faster-falling one wins, so
       extra capacitance on OUT keeps T8 on longer and lets OUTB fall first.
       That harms the one-bit mismatch (OUT must fall), not the full match
       as the plan's section "Balance of OUT and OUTB" says, and a study
       paired that way lets a heavy OUT pass with little margin against a
       false MATCH.
     - high
     - At every step on each output, run both the full match and the
       one-bit mismatch at tt and ss. The tolerance is a quarter of the
       smallest imbalance that fails either case. The study states that
       the plan's sentence naming the harmed case is wrong.
     - The balance study runs the full match and the far-end one-bit
       mismatch at every step on each net, at tt and ss
       (``study/balance_steps.py``, balance notes). A step on OUT first
       slows the mismatch and a step on OUTB first slows the full match,
       as this row says.
   * - S2
     - No row fails when one strike flips the stored bit
     - Holds. A ``cam_bit`` whose schematic forms two ordinary latches (X0
       with X1, X2 with X3) still writes, compares and passes LVS against
       its layout. Its storage flips at a few fC, cleanly bracketed, so
       ``upset_bracketed`` passes.
     - high
     - The project's own row ``upset_storage`` (figure
       ``upset.storage_flips_100fc``, max 0) counts ``cam_bit`` storage
       nodes whose stored bit flips at or below 100 fC at any offset and
       corner. The bit is read back on all four nodes X0 to X3.
     - Not built yet. Comes with the upset campaign, whose tests include a
       two-latch ``cam_bit`` that must fail the row. Pending
       ``unbuilt:case:upset_storage_limit``.
   * - S3
     - No strike during the sensing race
     - Holds. The offsets stop at the rising CLK edge and resume 300 ps
       before it falls, while the race runs from ENT to ENL and on until
       the latch resolves. At ENL the outputs differ by 50 to 90 mV, and
       about 1 fC on the 12 fF of OUT moves it by 80 mV, yet a strike at
       0 ps has mostly decayed or been drained by the clamp by then.
     - medium
     - A third window with offsets taken from the gate's own ENT and ENL,
       at ENT, midway between ENT and ENL, at ENL and shortly after it
       while the latch is still resolving. Each node's least charge is
       taken over this window too.
     - Not built yet. Comes with the upset campaign (window on the output,
       tree and DICE nodes). Pending
       ``unbuilt:case:upset_evaluation_window``.
   * - S4
     - The word bench tests a full match only from rest
     - Holds. After a mismatch OUT is low and only T1 restores it during
       the low phase, since nothing equalises OUT with OUTB. At the
       shortest CLK low phase OUT can still lag OUTB when CLK rises,
       which favours MISS and eats the steered difference of a following
       full match.
     - high
     - The case list, run in order in one transient, holds a full match
       directly after a full mismatch and directly after a one-bit
       mismatch, at the shortest CLK low and high phases the Liberty file
       allows. The converse, a one-bit mismatch right after the full
       match, is already the list's second case.
     - ``ph_word`` runs a full match directly after a full mismatch and
       directly after the far-end one-bit mismatch, at the 2.0 ns high and
       1.0 ns low phases that the word's Liberty states, on the extracted
       ``cam_word`` at tt and ss and in the 30 samples of ``ph_margin``
       (``signoff`` stage of ``.ci/run``). ``pl_word`` repeats it with
       ``dcsl_sense_pl``, pending ``cisla:spec:pl_eval``.
   * - S5
     - Neighbouring DICE nodes of opposite polarity
     - Holds. With the PMOS of each node gated by the node before it and
       the NMOS by the node after it, X0 to X3 at 0101, one particle that
       lifts X0 through its off PMOS and pulls X1 down through its off
       NMOS turns off both restoring devices. X2 and X3 follow and the cell
       settles at 1010, and across the template's zones these drains lie
       only about 2 um apart.
     - medium
     - The PMOS drain of each node and the NMOS drain of the node that
       gates its NMOS form a sensitive pair, four pairs in all, each one
       exposed in one of the two stored states. They are placed apart like
       X0 and X2, mostly sideways because the zones are fixed, and the
       spacing measurement reports them.
     - ``cam_bit`` puts X0 and X3 in the left strips and X1 and X2 in
       the right ones. ``cisla spacing`` in ``make check`` gives 9.154 um
       and more for all four pairs, and
       ``SpacingCheck.KlayoutAgreesOnCamBitAndSenseGate`` measures the
       same on the GDS with KLayout.

Review of the template
----------------------

Before the template landed, a fresh look at it hunted for cases that the
compiler lets through, with probes drawn by CISLA and run through the
kit's DRC and through signoff's ``drc``, ``abutment``, ``lvs`` and ``lef``.
It did not look at extraction, logic or the rule-table generator. Each
finding that CISLA could have let through is now refused by the compiler,
and its unit test holds a case at the rule and one just past it.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - A full finger crowds its own pad
     - A 1.06 um NMOS finger with its pad right above the gate left
       0.178 um of Metal1 from the drain cover to the pad cover, and
       PMOS fingers of 0.30 to 0.38 um broke M1.b the same way.
     - medium
     - Contact covers take their end caps sideways and end flush with
       the contacts, which leaves 0.21 um for any finger width.
     - Unit test ``FullFingersWithPadsAboveTheirGatesAreAccepted``. Its
       case, 1.06 um NMOS and PMOS fingers with pads above the gates, was
       run once through the kit's DRC and broke only the density rules,
       which a lone cell always breaks.
   * - R2
     - A pad over a ring bar
     - A pad at x = 0.24 put poly over the vertical tap bar. CISLA
       accepted it and the kit's DRC reported Cnt.e, pSD.i and pSD.j.
     - medium
     - Pads keep Gat_d from all Activ and their contacts Cnt_e, ring
       included.
     - Unit tests ``PadWithinGatDOfRingBarIsRefused`` and
       ``PadAtGatDFromRingBarIsAccepted``.
   * - R3
     - Pads and straps can short other gates
     - A pad overlapping another net's gate, or a strap across one,
       compiled and passed DRC, leaving only LVS to catch the short.
     - medium
     - Poly of different nets keeps Gat_b.
     - Unit tests ``PadWithinGatBOfAnotherGateIsRefused`` and
       ``PadAtGatBFromAnotherGateIsAccepted``.
   * - R4
     - Unwired contacts break M1.d
     - A diffusion with one contact and no wire, such as the middle node
       of a series stack, has 0.042 um2 of Metal1 against 0.09.
     - medium
     - Each Metal1 island holds M1_d.
     - Unit test ``UnwiredContactUnderLeastAreaIsRefused``.
   * - R5
     - Signal Metal1 beside a rail needs M1_e
     - A wire 0.18 um above the 0.44 um VSS rail over 1 um compiled and
       failed M1.e.
     - medium
     - Signal Metal1 keeps 0.22 um from the rails.
     - Unit tests ``MetalWithinM1EOfRailIsRefused`` and
       ``MetalAtM1EFromRailIsAccepted``.
   * - R6
     - No Metal1 margin at the cell sides
     - A wire 0.04 um from the side was clean alone and failed M1.b
       beside its own mirror.
     - medium
     - All Metal1 but the rails keeps 0.09 um from each side.
     - Unit tests ``MetalWithinHalfSpaceOfCellSideIsRefused`` and
       ``MetalAtHalfSpaceFromCellSideIsAccepted``. signoff's
       ``abutment`` on the present cells.
   * - R7
     - The 5-site inverter is a choice, not a need
     - A 4-site inverter with a single 1.06 um PMOS passed DRC, LVS and
       abutment at 9.68 um2.
     - low
     - Each drive takes the fewest fingers its width needs, so
       ``inv_x1`` is now the 4-site cell with one 1.06 um PMOS finger,
       5% less pull-up for 20% less area than the folded 1.12 um.
     - Unit tests ``Template.InverterTakesFourSites`` and
       ``Template.FoldedPmosOf112NeedsFiveSites`` (CISLA refuses the
       folded PMOS at 4 sites, Act_b). signoff's ``drc``, ``abutment``,
       ``lvs``, ``pex``, ``lef``, ``original``, ``logic`` and ``rebuilt``
       on the 4-site ``inv_x1`` in ``make check``.
   * - R8
     - Room for device Activ misnamed
     - The notes called 1.20 um the room between the bars, where it is
       the room for device Activ.
     - low
     - Reworded.
     - None needed.
   * - R9
     - Free choices miscounted
     - The notes named four choices where the ring contacts and pin
       tracks are choices too.
     - low
     - Reworded.
     - None needed.
   * - R10
     - A pin touching a track with its edge
     - A pin from 0.08 to 0.24 um counted as covering the track at 0.24.
     - low
     - A pin holds a strip of M1_a centred on a track.
     - Unit tests ``PinClearOfEveryTrackIsRefused`` and
       ``PinCentredOnTrackIsAccepted``.
   * - R11
     - Cnt.g1 is tight at the new pSD edge
     - The PMOS pSD at 4.86 is 0.10 um from the ring contacts under VDD,
       against 0.09.
     - low
     - ``Template::from_rules`` refuses a table that closes the gap.
     - signoff's ``drc`` on the present cells.

Review of the CAM bit and its router
------------------------------------

Before ``cam_bit`` and the router landed, a fresh look at them worked the
cell into a word and a macro. It tiled scratch words of eight cells, with
rows flipped about both rails, Metal2 columns and Metal3 row
lines, and ran signoff's ``drc``, ``lvs`` and ``pex`` on them. It routed the
cell under other net orders and linked a macro-size probe against the
router. The array interface held: the tiles were clean in the kit's DRC
and LVS matched 480 devices.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - ML and MLR have different Metal3 neighbours
     - With row lines WL at 0.42, MLR at 0.84 and ML at 1.26 um, MLR lies
       between WL and ML and ML has no neighbour above. In the scratch
       word MLR carried 51.9 fF and ML 34.1 fF.
     - high
     - The word draws a VSS line on the Metal3 track at 1.68 um, which
       gave 51.9 and 52.5 fF in the same word. The cam_bit notes state
       it.
     - ``cam_word`` draws the line and each ``cam_bit`` ties it down.
       The word that the ``extract`` stage of ``.ci/run`` wrote at
       af37a6e gives 71.54 fF on ML and 70.31 fF on MLR, 31.18 fF of it
       between the two (``cam_word`` notes), and ``ml_balance`` holds
       the 1230 aF between them within 2168 aF (balance notes).
   * - C2
     - Search lines couple unequally to ML and MLR
     - In the extracted cell SL couples 0.126 fF to ML and 0.040 fF to
       MLR (``extract`` stage of ``.ci/run`` at af37a6e), since SL's
       Metal1 and column landing lie near the ML risers.
       The notes claimed equal charge from a search line.
     - medium
     - Search lines move only while the clamp holds both lines, which
       removes that charge. The notes now say so. Coupling terms belong in
       the ML balance check.
     - ``ml_balance`` sums every capacitor on ML and on MLR, the search
       lines' included, and the lock-out window of ``ph_word`` toggles
       every search line during evaluation (balance and ``cam_word``
       notes).
   * - C3
     - DICE pairs not as far apart as the cell allows
     - The PMOS of X0 and the NMOS of X1 lay 8.216 um apart, while
       another finger order gives 9.154 um.
     - medium
     - The PMOS strips now run X0 X3 VDD X0 X1 and X2 X1 VDD X2 X3. The
       least pair is 8.800 um, the same-value NMOS pairs.
     - The ``spacing`` stage of ``make check`` and
       ``SpacingCheck.KlayoutAgreesOnCamBitAndSenseGate``.
   * - C4
     - Router settles only for some net orders
     - Of seven route orders, three settled; the others ran 100 passes
       and named only the first crossing net.
     - medium
     - The failure now names both nets, the place in um and the layer.
       The cell keeps an order that settles. Trying further orders in
       turn is left for the macro.
     - Unit test ``Router.TwoNetsFailAWindowOneTrackShort`` and the
       ``cam_bit`` build in ``make``.
   * - C5
     - Router does not scale to the macro
     - Each search holds every grid node's states. A probe of eight nets
       over the 8 by 8 area took 5 to 12 s and 0.5 to 1.3 GB, and the
       layers are fixed to Metal1 and Metal2.
     - medium
     - None yet. ``cam_word`` needs no routing above its leaves, since
       the tiler draws its row lines and columns straight. Searches
       limited to a net's box, states kept only where visited, and a
       layer pair as a parameter come with ``cam8x8``.
     - Not built yet. Comes with ``cam8x8``.
   * - C6
     - Parser crashes on an empty row
     - ``row q nmos at 2.0 width 0.50 :`` ended in a segmentation fault,
       and a row ending on ``~`` named the wrong fault.
     - low
     - The element count is checked first and the message reworded.
     - Unit tests ``Symbolic.EmptyRowIsRefusedNamingTheLine`` and
       ``Symbolic.RowEndingOnContactlessDiffusionIsRefused``.
   * - C7
     - The KLayout spacing readback trusts the source for node identity
     - The readback places each node where the symbolic source says, so
       it would agree with CISLA on a diffusion that belongs to another
       node.
     - low
     - None yet. Finding the nodes by connectivity in the GDS stays open
       on the pending list.
     - Pending ``unbuilt:case:spacing_by_connectivity``.

Review of the tiler and cam_word
--------------------------------

Before the tiler landed, a fresh look worked ``cam_word`` into the stacks
that ``cam8x8`` will need. It built rows flipped about x, rows turned by
180 degrees and words side by side, up to eight rows, and ran the kit's
DRC decks and signoff's ``lvs`` and ``pex`` on them. It swapped lines,
bindings and tracks in scratch descriptions, and simulated the extracted
word with its own script. DRC held on every stack and LVS matched 1592
devices in eight rows. The line capacitance in the last row was found by
the ``ph_word`` bench on the extracted word.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - W1
     - A write just before a search turns a miss into MATCH
     - MLR couples 31.96 fF to the WL line beside it (the word of the
       ``extract`` stage of ``.ci/run`` at af37a6e), ML only 0.55 fF.
       With 0.30 um clamps, a WL edge that ends 0.5 ns before CLK rises
       at tt, or 1.0 ns at ss, left MLR near -0.4 V and the far-end
       miss read MATCH. The ``ph_word`` lockout writes gave 4 wrong
       evaluations at tt and ss.
     - high
     - T12a and T12b are 1.00 um wide, so the clamp returns MLR to VSS
       within the low phase. A quiet line between WL and MLR would
       remove the cause, but ``cam_bit`` did not route with WL or the
       lines on other tracks in any of the orders tried.
     - ``ph_word`` on the extracted word, rows ``ph_eval`` and
       ``ph_lockout`` at tt and ss in ``make check``. The least time
       from WL falling to CLK rising comes with the word's Liberty.
   * - W2
     - A landing off its line was not refused
     - ML and VSS swapped onto tracks 4 and 3, ML on track 5, two lines
       on one track and a crossed binding all built.
     - medium
     - The tiler refuses a Via2 landing off its net's line and two lines
       on one track, at the leaf's line.
     - Unit tests ``Tiler.LandingOffItsLineIsRefused`` and
       ``Tiler.TwoLinesOnOneTrackAreRefused``.
   * - W3
     - The tiler cannot build ``cam8x8``
     - It places leaves along x only, has no flips, and cannot take an
       array as a leaf.
     - medium
     - None yet. Rows, flips and array leaves come with ``cam8x8``.
     - Pending ``unbuilt:cell:cam8x8``.
   * - W4
     - A mirror in y joins columns of different bits
     - The LEF said SYMMETRY X Y. A row turned by 180 degrees on a
       normal row joined SLB columns of different bits in 6 places,
       with DRC clean.
     - low
     - The word's LEF says SYMMETRY X.
     - Unit test ``Tiler.RowMirrorsOnlyAboutX``.
   * - W5
     - The tiler and the netlist script check the description apart
     - A column net bound in one leaf built a floating column, one bound
       in two leaves built two columns under one pin, and an unknown
       leaf was named at its source line 0.
     - low
     - The tiler refuses a net of one leaf alone and a column net of two
       leaves, and names an unknown leaf at its line in the array.
     - Unit tests ``Tiler.NetOfOneLeafAloneIsRefused`` and
       ``Tiler.ColumnNetInTwoLeavesIsRefused``.
   * - W6
     - A refused abstract left a GDS behind
     - A pin bound on two layers failed in the LEF writer after the GDS
       was written.
     - low
     - The abstract is made before either view is written.
     - None of its own. The case now stops earlier, in the tiler.
   * - W7
     - ENT couples more to ML than to MLR over the gate
     - 0.751 fF to ML against 0.350 fF to MLR in the word.
     - low
     - None needed. It counts in the ML and MLR balance check.
     - ``ml_balance`` in the ``signoff`` stage of ``.ci/run``.
   * - W8
     - Rows on a shared VSS rail have WL lines 0.84 um apart
     - In an eight-row stack each inner WL couples 9.2 fF to its
       neighbour, 63.96 fF in all against 58.81 fF alone.
     - low
     - None needed in the word. It counts in the sizing of ``wl_drv``
       and in the macro's WL pin capacitance.
     - Pending ``unbuilt:cell:wl_drv``.
   * - W9
     - The lines carry almost four times the estimated capacitance
     - The schematic word took 18.3 fF a line from the kit's RC fit for
       Metal3. The extracted word has 71.54 fF on ML and 70.31 fF on
       MLR (``extract`` stage of ``.ci/run`` at af37a6e), most of it to
       the neighbouring lines 0.22 um away.
     - high
     - The wider clamps of W1, the six-finger paths and longer delay
       chain of G1, and phases of 2.0 ns high and 1.0 ns low (G3). The
       schematic word now takes its lines from the extracted word, with
       the coupling between ML and MLR as a capacitor of its own.
     - ``ph_word`` on the extracted word in ``make check``
       (``cam_word`` notes).

Review of the sense gate on the drawn word
------------------------------------------

The second sizing met ``ph_eval`` on the extracted word, but 9 of its 30
mismatch samples at tt decided wrongly. We looked for the cause with the
``--offset`` option of the schematic word bench, with the word's own
benches, and with a scratch script that routed the gate's placement under
other net orders, extracted each word and ran the ``ph_word`` deck on it
once at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - G1
     - The cut-off and enable pairs set the offset on heavy lines
     - On lines of 71 fF the outputs fall to about 0.7 V as they share
       charge, and T2, T3, T5 and T8 start to decide before ENL. With
       T5, T8, T9 and T11 of two fingers, 20 mV on T5 or on T9 alone,
       under two sigmas of the pair's 10.8 mV, read the full match as
       MISS at tt and ss on the schematic word, and on the extracted
       word 9 of 30 samples at tt decided wrongly.
     - high
     - Six fingers each, 6.2 mV sigma a pair, and a delay chain with
       0.90 um long devices. T5 then takes 30 mV and T9 20 mV with
       every evaluation right.
     - Row ``ph_margin`` at tt in ``make check``. The offset runs and
       the 30 samples at tt and ss of the schematic word
       (``dcsl_sense_ph`` notes), and 30 samples at ss of the extracted
       word (``cam_word`` notes).
   * - G2
     - A fraction of a femtofarad between the halves decides the full
       match
     - We routed the committed placement under 13 net orders. OUT less
       OUTB ran from -2.56 to +1.37 fF, and 9 of the 13 extracted words
       read the full match as MISS at tt without mismatch. In one of
       them, giving the 0.67 fF from OUT to B the 0.32 fF of OUTB to A
       took the full match from 100 to 200 mV of steering.
     - high
     - None in the router yet, which would have to wire the two halves
       as mirror images. The source keeps the order that steered the
       full match most, 397.9 mV at tt, with OUT 1.37 fF heavier than
       OUTB.
     - Pending ``miss:dcsl_sense_ph:route_order_balance``, and
       ``cisla:spec:ph_balance``, which the balance study sets to 742 aF
       either way and the drawn gate misses (balance notes).
   * - G3
     - A one-bit miss after a miss turns at ss
     - With a low phase of 0.6 ns (``--low 0.6``), the schematic word
       steered the far-end miss 110.7 mV at ss, and 29 evaluations of 9 among 30
       samples at ss read MATCH. Every one was a one-bit miss that
       followed a miss.
     - high
     - A low phase of 1.0 ns, which gives the nodes of the gate longer
       to recover from the previous result. The far-end miss then steers
       709.4 mV at ss.
     - The 30 samples at tt and ss of the schematic word, and those of
       the extracted word.
   * - G4
     - The bench stopped on a recovered operating point
     - The direct operating point met a singular matrix at an inner node
       of a kit device in some samples. ngspice then found the point by
       gmin stepping, but the bench counts the warning as a failed run.
     - low
     - The word decks go straight to gmin stepping
       (``.option noopiter``). Every figure of the nominal tt word came
       out the same.
     - Every run of 30 samples completes.

Router findings from placement trials
-------------------------------------

A second placement of ``dcsl_sense_ph``, drawn as a trial and routed under
42 random net orders, showed these. The trial placement is not kept, and
the committed cells pass the kit's DRC.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - Least-area growth ignores the net's own spacing
     - Two ML landings 1.02 um apart in one row grew towards each other
       and left a Metal2 gap that M2.b refuses. CISLA accepted the cell.
     - medium
     - None yet. The growth must keep the spacing to its own net's
       other pieces, or merge them.
     - None yet.
   * - P2
     - Via, short run, via gives touching cuts
     - Where two contact columns lay 0.19 um apart, the search placed two
       Via1 cuts that touch, which V1.a refuses.
     - medium
     - None yet. The search must keep V1_b between the cuts of one net.
     - None yet.
   * - P3
     - A landing that cannot grow ends the route
     - Most failures under other net orders were "cannot grow an island
       to the least area of Metal2" on an ML landing.
     - low
     - None yet. The committed sources keep an order that routes.
     - The ``layouts`` stage of ``make check``.

Findings of the word's search walk and of the second methods
------------------------------------------------------------

A random search walk on the extracted ``cam_word``, with writes in the
CLK low phase that the Liberty file allowed, found the first two. The
third came out when each kind of figure that signoff does not simulate
again was held against a second method. The rest came from runs of the
extracted word against the Liberty file's figures and the Verilog model.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 23 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - X1
     - A write that ends just before CLK rises turns a miss into MATCH
     - The fall of WL pulls MLR below VSS through the 31.96 fF between
       their lines. At ss a one-bit mismatch after a write whose WL fell
       0.275 ns or less before CLK rose read MATCH, and at tt 0.175 ns.
       The Liberty file stated only a WL pulse, and ``legal`` forbids
       only WL and CLK high together.
     - high
     - The word's Liberty states the least time from WL falling to CLK
       rising, bisected at tt and ss like the other constraints, and the
       Verilog model carries it as a ``$setup``. ``ph_word`` runs a
       far-end mismatch and a full match, each after a write that ends at
       that time.
     - ``ph_word`` evaluations 19 and 20 at tt and ss and in the samples
       of ``ph_margin`` (``signoff`` stage of ``.ci/run``), and the
       second deck ``tests/char/test_write_end_crosscheck.py``. Shielded
       lines take WL off MLR in a later drawing, and the case must still
       pass then.
   * - X2
     - Masked searches after a MATCH result steer least
     - With all eight bits masked directly after a MATCH result, the
       word steered 256 mV at ss against 297 mV for the bench's first full
       match, and about 3 to 4 mV less for each masked bit. The bench had
       no masked search and printed the steering of two evaluations only.
     - medium
     - The case list holds a search with bits 4 to 7 masked and one with
       all eight masked, each after a MATCH result, and the bench prints
       ``steer_mv`` for every evaluation and the least of them.
     - ``ph_word`` at tt and ss and in 30 samples at each corner
       (``cam_word`` notes).
   * - X3
     - The FO4 bench measured its stage after an unloaded edge
     - The shaping stage drove the measured stage and three copies with
       nothing on their outputs, from an ideal ramp. Against a chain in
       which every stage drives four, the fall of ``inv_x1`` at tt came
       out 13% slow and the mean delay 7% slow.
     - low
     - Two stages shape the ramp, and every node of the chain drives four
       inputs that each drive four more.
     - ``tests/char/test_fo4_crosscheck.py``, within 3% on rise, fall,
       delay and energy.
   * - X4
     - Late key or write breaks a match
     - The whole key at the stated hold or setup, or WL rising with CLK,
       read a full match as MISS.
     - high
     - Whole-key limits and a stated write start
     - ``LateMoves``, tt and ss
   * - X5
     - WL pulse short between its slews
     - At a 0.2 ns WL slew the interpolated 191.6 ps (tt) and 248.4 ps
       (ss) wrote no bit.
     - high
     - Four pulse slews, midpoints bisected and checked
     - ``PulseBetweenSlews``, tt and ss
   * - X6
     - MATCH rise slower after a miss
     - A full match after a far-bit miss rose 13% slower at tt and 59% at
       ss than stated.
     - medium
     - Rises run after each result
     - ``MatchAfterMiss``, tt and ss
   * - X7
     - Model ignores a write while CLK is high
     - After a high-phase write of 0x4D, its search read MISS in the model
       and MATCH on the extracted word.
     - medium
     - The model writes whenever WL is high
     - ``test_model_write_crosscheck.py``
