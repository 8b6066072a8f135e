Design review
=============

The plan for the library and the datapath was reviewed before any cell was drawn. Each finding
below was shown with a failing case, and the plan was changed for each. The last column names the
test or run that covers the fix, or the row of ``signoff/pending`` that stands open because the part
is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The routed block cannot be synthesised from the datapath RTL onto our cells. With inv,
       xor2, xnor2 and conb only affine functions can be built, so EQ and GT have no mapping,
       and with the core cells ABC stops because the library has no AND2 or NAND2. The RTL has no
       constant, so conb_1 would never be used.
     - high
     - The routed block is a hand-written structural netlist that Yosys only reads. nand2_1 and
       nor2_1 follow the core so that the library can be mapped.
     - the check before placement in ``flow/block.tcl``, which the block tests must see fail on
       a netlist without inv_1, and signoff's routed check on the block that ``make block``
       builds; ``cell:isthmus__nand2_1`` stands open in the pending list
   * - 2
     - No npc was planned over the poly contacts. The kit's KLayout deck checks licon.6 only
       inside areaid:core and Magic ignores npc on input, so a cell with no nitride poly cut
       would sign off clean. A plain 0.1 um grow leaves 0.09 um gaps between inputs on
       neighbouring tracks, against npc.2 (0.27 um).
     - high
     - npc is drawn 0.1 um around every poly licon, with gaps under 0.27 um merged and 0.09 um
       kept from diffusion licons. Our own check holds every poly licon inside npc.
     - npc drawn by the gate-contact template, and our rule check (``make rules``) on every
       cell and the routed block, which must catch the ``npc_off`` fault
   * - 3
     - The tiled datapath would exist only as GDS and LEF, which OpenROAD cannot extract, so the
       comparison would have no SPEF for the tiled version.
     - high
     - The tiler also writes a DEF of its placement and wiring for OpenROAD's extraction.
     - the tiler's DEF, which ``make datapath`` reads back into OpenROAD and
       ``test_the_def_reads_back_into_openroad`` in ``tests/test_tiler.py`` reads too.
       ``report:compare``, not built yet
   * - 4
     - The report asked for the delay from B[i] to PAR. PAR is the parity of A, so OpenSTA finds
       no path and the ngspice measurement fails on every run.
     - medium
     - PAR is reported from A[i] only, and the report states that B has no path to it.
     - the bits bench, which takes no delay from B[i] to PAR and says so in ``doc/bits.md``
       (``test_every_bit_has_its_fourteen_delays_once`` in ``tests/test_bits.py``).
       ``report:compare``, not built yet
   * - 5
     - The B1 arc of a21oi_1 switches in three side states. At tt the all-low state is 30 to 40%
       faster than the slowest, so a table taken there fails signoff's arcs check at both corners.
     - high
     - Every side state of every multi-input arc is characterised and written with ``when`` or
       as the slowest state.
     - signoff's arcs check on a21oi_1, whose B1 arc is characterised in its three side
       states and written as the slowest of them with a ``when`` that allows all three, and
       the characteriser's tests ``test_slowest_takes_the_greater_value_in_either_order`` and
       ``test_side_states_of_one_sense_share_a_group_with_their_when``
   * - 6
     - The planted li.5 fault is missed when the narrowed strip is long on its other axis,
       because li.5 holds when either axis has 0.08 um on both sides. A 0.29 by 0.80 um strip is
       clean in both decks.
     - medium
     - The fault is planted on the input pad over the gate contact, which is 0.17 um tall, by
       narrowing it from 0.37 to 0.29 um in x.
     - the ``input_pad_narrowed`` fault, caught by ``drc:isthmus__inv_1/li.5`` in ``signoff run``
   * - 7
     - One ngspice deck for all cells couples their failures. A missing include or a device with
       no model stops every cell, and a ``meas`` outside the run leaves an empty value while
       ngspice exits 0.
     - medium
     - Netlists are checked before the deck is built, a failed session is run again cell by cell
       to name the culprit, and an empty measurement fails that cell only.
     - the characteriser's tests with a missing netlist, a transistor at W = 0.36 um and an
       output that never rises, each of which fails its own cell only
   * - 8
     - 0.37 um li1 strips on diffusion contacts do not fit the 0.46 um li1 track pitch. Two such
       strips leave 0.09 um, and li.3 asks for 0.17 um.
     - high
     - Diffusion contact strips are 0.17 um wide and long in y. The 0.37 um form is used only for
       the input pad over a gate contact.
     - ``drc`` and ``abutment`` of ``signoff run`` on every cell
   * - 9
     - EQ and PAR ripples would make per-bit delay unequal by design (0.4 to 0.7 ns of skew), and
       in odd rows X[i] would also drive the equality NOR, about 33 ps (26%) slower on every
       other bit.
     - high
     - EQ is a balanced NAND2 and NOR2 tree, PAR is two levels of xor3, and X[i] drives only its
       port in every row. GT keeps the ripple, and its skew is reported as structural.
     - the bits bench's x_skew, par_skew and eq_skew rows, which it measures on the extracted
       macro and which are still open as ``isthmus:spec:x_skew``, ``isthmus:spec:par_skew`` and
       ``isthmus:spec:eq_skew``, with GT's spread printed as gt_ripple_ps and gating nothing.
       ``report:compare``, not built yet
   * - 10
     - A balanced two-high pfet stack does not fit a 1.68 um pfet band, and the balancing ratio
       moves from about 2.5 at tt to 1.9 at ss, so no single sizing balances both corners within
       about 9%.
     - medium
     - A sizing sweep at tt and ss fixed the bands and Wp/Wn before any cell was drawn, stacks
       fold into two fingers, and the balance target is 15% at both corners.
     - the sizing sweep in the template document, and the balance rows of the specification
       (``isthmus:spec:*_balance``, open until the balance bench is built). xor2_1 and xnor2_1
       widen their stacked devices instead of folding them, because their seven sites hold only
       five gate columns.

Second review
-------------

A second review worked through the plan and the specification without simulation. Every case
below holds for the plan as it was written, and every one fell on a part that was not built then,
so each rule was recorded in the pending row of that part. The last column names the tests that
cover the parts built since.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A usual xor3 is two cascaded XORs, in which A and B pass both stages and C only the
       second. With PAR built from two levels of xor3, a bit on pin C at both levels passes two
       XOR stages and a bit on pin A passes four, about 200 ps of PAR skew. EQ also mixes unlike
       a21oi pins in its NOR2 level, and only X[i] has a skew row.
     - high
     - xor3_1 must have matched A, B and C delays. PAR and EQ skew rows are added at both
       corners, measured on the extracted datapath.
     - for the cell, the locked row ``xor3_1_pin_spread`` at both corners, which the balance
       bench measures on xor3_1 as drawn and ``make crosscheck`` compares with the tt Liberty,
       pin by pin and group by group (``tests/test_balance.py`` tests both). For the datapath,
       the ``par_skew`` and ``eq_skew`` rows of the bits bench, which measures them on the
       extracted macro at both corners. Both are still missed, and stay open in
       ``signoff/pending`` with the stage that makes each
   * - 2
     - Eight mirrored rows give five VGND and four VPWR rails on met1, and the tiler draws
       nothing that joins them. Extraction can merge rails by label, so LVS and the benches
       would see one supply, while on silicon six of the eight rows could be unpowered.
     - high
     - The tiler draws VPWR and VGND straps on an upper metal with via stacks to every rail and
       exports them as the macro's power pins. LVS runs without joining nets by name.
     - the tiler's straps, which are drawn on met2 rather than an upper metal, over the first
       taps for VGND and the last taps for VPWR, with a via1 on every rail of their net, and are
       the macro's VGND and VPWR pins with the rails. The macro labels each supply once, on its
       strap in the top cell, so signoff's lvs on ``isthmus_datapath`` sees the rails joined
       only through metal
   * - 3
     - Even rows form g = NOR(e, B) and odd rows l = NOR(e, A), so B[i] drives an extra a21oi
       pin on even bits and A[i] on odd bits. About 2.5 fF from a 3 kohm driver adds about 5 ps
       on alternate bits, the whole x_skew limit. The bench's ideal 50 ps ramp hides it.
     - medium
     - Both the g and the l gate are placed in every row, the unused one as a load, and the bits
       bench drives the inputs through stated driver cells.
     - the bit-slice description, which places both gates in every row, and its input-load check
       with the tests ``test_the_unused_side_term_is_placed_with_its_output_open``,
       ``test_a_row_without_its_unused_l_gate_fails`` and
       ``test_a_row_whose_first_bit_differs_fails_on_every_other_row`` in
       ``tests/test_datapath.py``. The bits bench drives every input through isthmus__buf_2
       from the specification's ramp and measures from the driver's input
   * - 4
     - From the core onwards the routed block is the datapath netlist, which holds one xor2 and
       one xnor2 drive per bit and no buf_2, so it cannot use every row cell without mixing
       drive strengths between bits.
     - medium
     - The routed block gets a separate group with its own ports for the cells that the
       datapath does not use, left out of the comparison.
     - the spare group of xor2_2 and xnor2_2 in ``flow/block.v``, beside the datapath's
       netlist, with ``test_the_spare_group_holds_every_row_cell_that_the_datapath_leaves_out``
       in ``tests/test_block.py``, the check in ``flow/block.tcl`` that every row cell has an
       instance, run before placement and again after the fill, and signoff's routed check.
       buf_2 drives only GT, after the last bit, so it loads no bit more than another

Third review
------------

A third review read the changed plan, with body ports, rc characterisation, a symmetric xor3_1
and our own rule checks in view.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A single complex xor3 turns on one branch per network in each input state, so in that
       state each pin sits at a different stack position. A three-high stack gave 12 to 39 ps
       between positions at tt, against a 10 ps PAR limit over two levels. A spread taken over
       each pin's worst state would pass anyway, because each pin sits at the rail in some branch.
     - high
     - xor3_1 is symmetric in every state, with the all-equal branches as three rotated stacks.
       The spread row is taken per group of side states.
     - the locked rows ``xor3_1_pin_spread`` and ``xor3_1_pin_spread_stretch``, which the
       balance bench judges on the drawn cell's rc netlist at both corners, and the unit tests
       of the figure's groups in ``tests/test_balance.py``. The cell's layout and the spread's
       history are in the template notes, section xor3_1
   * - 12
     - A bench that compares our rc netlists with kit cells extracted by the library's own
       configuration runs the kit cells on capacitance only, so every delay ratio reads about 0.1
       high. Naming the kit cells in that configuration would make them library cells, which
       then fail the original check.
     - medium
     - The kit counterparts are extracted with rc through a second configuration that is used
       only with ``signoff extract``.
     - ``bench:vskit``, not built yet
   * - 13
     - Three of our own npc limits (npc.1, npc.2 and the diffusion licon space to npc) are run by
       the kit's KLayout deck on every cell and abutment, so checking them again judges what
       signoff judges and keeps a second copy of the values.
     - medium
     - Our rule check leaves those three to the KLayout deck and holds only rules that neither
       deck judges on our cells, such as npc's enclosure of poly licons (licon.15) and the poly
       licon space to psdm (licon.9).
     - the rule check's tests, and the ``npc_enclosure_under_kit`` and ``psdm_bottom_low``
       faults caught by ``make rules``
   * - 14
     - A VPB label on the nwell of a block with its own taps lands on the VPWR node, so signoff
       reports VPWR and VPB shorted, and without the label it reports a port with no label.
       Either way LVS fails and no netlist is written.
     - medium
     - Body ports go on row cells only. Blocks join each instance's body to the rails in their
       schematics and expose only VPWR and VGND.
     - ``tests/test_body_ports.py`` for the row cells and the tap, and signoff's routed check
       for the block, whose global connections join the body ports. For the strap sampler,
       signoff's lvs on ``isthmus__strap_sampler``, and ``tests/test_sampler.py``
       (``test_only_the_rails_are_labelled_in_the_top_cell`` and
       ``test_the_schematic_joins_every_body_to_a_rail``). For the datapath macro, signoff's lvs
       on ``isthmus_datapath`` and ``test_the_schematic_joins_every_body_to_its_rail`` in
       ``tests/test_tiler.py``

Template probe
--------------

A probe pushed 32 values of the template spec one to three grid steps past the kit's limits,
rebuilt the cells for each, and ran signoff's drc, abutment and lvs checks and ``make rules`` on
every copy. Two values passed every check.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``[npc] enclosure = 0.085`` drew npc 0.085 um around every poly licon, under licon.15
       (0.1 um). ``make rules`` passed it, because our check took its limit from the same
       template section that the generators draw with.
     - high
     - Our check reads its limits from a table of the kit's rule values that no generator reads.
     - the ``npc_enclosure_under_kit`` fault, and a rule check test that builds the cells from a
       template with that value
   * - 2
     - ``[wells] implant_boundary = 1.72``, the single implant edge that the template then had,
       put psdm 0.105 um from the gate contacts' poly licons, under licon.9 (0.11 um). The kit's KLayout deck leaves licon.9 uncoded, and
       Magic's rule for a poly contact 0.235 um from p diffusion is met by our pfet band
       whatever psdm does.
     - high
     - Our rule check holds every poly licon 0.11 um from psdm. The template now gives psdm its
       own lower edge (``psdm_bottom``), since nsdm stops lower (see the rule survey below).
     - the ``psdm_bottom_low`` fault, and a rule check test that builds the cells from a
       template with ``psdm_bottom = 1.72``

Rule survey
-----------

A survey of the kit rules that the KLayout deck leaves out (see the document on uncoded rules)
found one that every logic cell broke.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One implant boundary at 1.725, where nsdm met psdm, kept licon.9 but left nsdm 0.125 um
       from the pfet band at 1.85, under n/psd.7 (0.13 um). Neither deck checks n/psd.7, and no
       single boundary meets both rules with the bands where they are.
     - high
     - nsdm stops at 1.385, 0.13 above the nfet band, and psdm starts at 1.725, so the
       gate-contact row has no implant, as in the kit's own cells. No device moves.
     - the ``nsdm_top_high`` fault, and a rule check test that builds the cells with the old
       boundary
