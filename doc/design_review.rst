Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They were given the
requirements and the plan only, worked concrete cases through it by hand, and reported the faults below,
each with its failing case. A second set of cases (R1 to R3) was raised later against the same plan and
was checked by simulation before the circuits were frozen. A review of the first schematic at five corners
raised R4 to R14, the drawn core R15 to R22, the model, the trim logic and its flow R23 to R28, and the equal trim units, the trim's base count and the
start-up with vcp at 0 V R29 to R38, the trim fit's weights R39 and R40, and the power-up, sleep and wake
work DR11 to DR17 and R41 to R43, and cases found later on the extracted core R44 onwards. Each row names the bench or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - Load current at Vsg 0.80 V spans 2.6 over the corners at L 0.13 um. A linear 5-bit trim reaches at
       most 2.24 with a 4% first step, so code 31 misses 1.25 GHz at the slow corners.
     - high
     - Load units are 0.26 um wide and 0.25 um long. The span of one unit and of the whole ring was measured
       at every corner, and the base count of 20 units was chosen from those runs (see the characterisation
       record).
     - ``load_unit`` bench at every corner; ``trim`` bench (range and code of the largest step)
   * - DR2
     - An unfolded PMOS-input amplifier cannot raise vbn above vcp + Vsg, about 0.6 V, which the tails
       need at ss_cold with a 0.25 V low level.
     - high
     - Folded-cascode amplifier with an uncascoded PMOS mirror, so vbn can reach about vdd - 0.15 V. No
       switch in series with any tail. The tail units are 1.5 um wide, because with 1.0 um the replica's loop
       gain fell below 0 dB at ff_cold, code 31 and Vc = vdd - 0.25 V (see the note on the NMOS stack).
     - ``replica`` and ``loop`` benches at Vc = vdd - 0.25 V, codes 0 and 31, vbn printed
   * - DR3
     - At the ring crossing the tail node of a ring cell falls below the tail's saturation voltage while the
       fully steered replica's does not, so the ring draws less than the replica sets.
     - high
     - The enable switch moved from the tail to the tail gate nets. The pair is 0.3 um long, where the kit's
       NMOS threshold is lower than at 0.13 um, which lifts the tail node at the crossing (see the note on
       the slow-corner deficit).
     - ``supply`` bench at ss_cold; ``trim`` bench at ss_cold
   * - DR4
     - A PLL that drives vcp to 0 V makes the replica demand more than the tails can give. The ring must not
       stop, and must recover.
     - high
     - Folded amplifier (DR2), with its currents and compensation set so that vbn follows a vcp ramp of
       8 mV/ns (see the note on the replica loop's slew). The start-up case at vcp = 0 V is R3.
     - ``vc_range`` row of the project: vcp ramped to 0 V and back at codes 0 and 31; ``vc_hold`` bench
       outside CI (``make vc-hold``): vcp held at 0 V for 1 us, back within 1% in 200 ns, recorded in the
       characterisation record
   * - DR5
     - About 500 frequency runs make one signoff run, and runs that start disabled must settle vbn first.
     - medium
     - Frequency runs start with en high and stage 1 set off balance by .ic. The 32-code sweep runs in one
       ngspice process. The CPU time of one run was measured first and the transient lengths set from it.
     - CPU record in the README
   * - DR6
     - Three copies of the output buffer's input stage as dummy loads add up to 0.75 mA.
     - medium
     - buffer_load keeps a pair and carries no current. Its devices are sized so that each input takes
       the charge that the output buffer's input takes over a swing (see the characterisation record).
     - ``trim`` bench prints power and each block's current at tt
   * - DR7
     - A stopped ring read as 0 GHz passes a lone maximum, and a trim search with no edges ends with no
       flag.
     - medium
     - The frequency measurement raises on too few crossings, a gap in the crossings or too small a swing.
       The ``mc`` bench prints 0 for a sample that stops. The trim logic is not built yet.
     - pytest on a flat and a half-stopped waveform; trim logic bench listed as pending
   * - DR8
     - The worst supply figure picked by sign hides a large negative value.
     - medium
     - The supply figure is the largest magnitude, from the two supplies simulated.
     - pytest with (-0.7, 0.1), (0.1, -0.7) and a downward step
   * - DR9
     - A square-law model fitted high up misses 3% at ss_cold and Vc 0.70 V.
     - medium
     - The model is not built yet. Its current law must hold through moderate inversion and be fitted on
       points either side of 0.70 V, never on the compared ones.
     - listed as pending
   * - DR10
     - Every switched-on diode gate loads the output node, so frequency follows N / (1 + N c/Cf) and the
       range falls well under what the span needs.
     - high
     - Units are kept small (0.26 um by 0.25 um), and the pair's gate capacitance makes up most of the fixed
       node capacitance. The diode-gate switches are sized per unit, so every segment loads its node alike
       (see the note on the trim step). The range, first step and needed range are recorded from the ring
       at every corner.
     - ``trim`` bench at every corner
   * - DR11
     - Power-up with vcp at 0 V. The floor's 2 pF hold capacitor charged only through eight weak-inversion
       rungs, so after a supply ramp its tap stood at 17 to 37 mV at every corner but ff_hot, and the ring
       latched in common mode after en. Every start-up bench began from an operating point.
     - high
     - The floor's rungs are high-resistance poly carrying 1.5 uA, and a capacitive divider in the same ratios
       sets the taps as the ladder's top rises (failure note Floor tap set by leakage at power-up). The ring's
       tails wait for a bias-ready timer.
     - ``powerup`` bench at every corner from zero state with a 200 ns ramp, code 31: vcp 0 V with en late and
       with en tied, vcp at vdd - 0.70 V, asleep through the ramp; make powerup-fine at tt (10 ps throughout, no figure
       moved by more than 0.06 ns); make powerup-slow at tt (10 us ramp, the tied case not shown, pending);
       clean-clone CI check of commit 97b67d4
   * - DR12
     - Wake with en already high. The kick fired only on an en edge, so the ring would come up from a
       symmetric state while the floor recharged.
     - high
     - The ring's tails and the kick follow en_on, which rises once en is high and the bias-ready timer (a copy
       of the bias current into 0.5 pF, 250 to 320 ns from a wake) has run, so a wake with en high kicks the
       ring as an en edge does.
     - ``wake`` bench, pwr_on rising with en high, vcp 0 V, 0.25 V and vdd - 0.70 V, every corner; clean-clone CI check of commit 97b67d4
   * - DR13
     - Sleep measured after microseconds keeps every node's running charge and hides both a slow drift into a
       crowbar current and the wake from discharged capacitors.
     - high
     - The sleep figures come from a 10 ns transient started at the operating point with pwr_on low, and every
       wake starts from that state. The same runs are repeated with the node shunt at 100 TOhm.
     - ``sleep`` bench (en low and high, codes 0 and 31, vcp 0 V and vdd - 0.70 V, both shunts) and ``wake``
       bench, every corner; clean-clone CI check of commit 97b67d4
   * - DR14
     - With en low the kick device held stage 1 off balance against its loads, tens of uA that a sleep bench
       entered with en high would never see.
     - high
     - The kick is gated by awake and re-armed by the next rise of en_on.
     - ``sleep`` bench with en low as well as high; clean-clone CI check of commit 97b67d4
   * - DR15
     - The parked vcp_k lines let current leave the vcp pin in sleep, and no bench started the ring with vcp
       near vdd.
     - high
     - A switch cuts the vcp pin from vcp_int in sleep and holds vcp_int at vss, so only that switch's leakage
       reaches the loop filter, counted in both directions. The port table claims what vc_range and the
       top_start row show. top_start is met only at ff_hot and stands pending (failure note Ring late from
       the top of vcp).
     - ``sleep`` bench (vcp pin current both ways) and ``topstart`` bench at every corner; clean-clone CI check of commit 97b67d4
   * - DR16
     - The bench's 10 uA source into 1 MOhm would drive the ibias pin toward 10 V if the macro cut its path,
       and a sunk bias current would not show in the vdd current.
     - medium
     - In sleep the amplifier grounds the ibias pin, the fixture's source is off and rises over 100 ns after a
       wake, and the sleep row counts the vdd and ibias pin currents together.
     - ``sleep`` bench (ibias pin voltage and current); clean-clone CI check of commit 97b67d4
   * - DR17
     - An active-high sleep pin in the vdig domain reads 0 when that domain is off and leaves the macro awake.
     - medium
     - The pin is pwr_on, so low or an unpowered vdig domain is asleep.
     - ``powerup`` bench, case held asleep through the ramp; clean-clone CI check of commit 97b67d4
   * - R1
     - No bench looks at ck, so an output buffer that stops switching at a corner passes every row.
     - medium
     - The ``osc``, ``trim`` and ``startup`` benches measure ck at vdd/2 into a kit flip-flop and 10 fF, and
       fail unless ck runs at the ring frequency with a rail-to-rail swing.
     - ``osc``, ``trim``, ``startup``
   * - R2
     - Code 16 is not the centre of the trim range in ratio, so a range that covers the span end to end can
       still leave code 31 short of 1.25 GHz at the slowest corner.
     - high
     - The ring is centred near 1.29 GHz at code 16 and tt, inside the centred row, so that code 31 at
       ss_cold lies above 1.25 GHz and code 0 at ff_cold below it.
     - ``trim`` bench at ss_cold and ff_cold, ``osc`` at tt
   * - R3
     - A PLL holds vcp at 0 V while en is low. When en rises the tails are driven hard, the cells pass
       common mode, and four stages latch alternately high and low.
     - high
     - Found in simulation at tt with vcp at 0 V and code 31. The fixed vbn limit of the first circuit was
       removed (R19). vcp_floor now passes a quarter of vdd in place of vcp to the amplifier's reference while
       vcp is below vdd/8, so the replica loop stays closed and sets vbn inside the start window (R35). See the
       note on the common-mode latch.
     - ``startup`` bench at vcp 0 V and 0.25 V, codes 0 and 31
   * - R4
     - At ff_hot (ff, 1.26 V, 105 C), code 31 and Vc = vdd - 0.25 V the replica missed its low level by
       53.7 mV and its loop had no unity-gain crossing. The 13.5 um by 0.3 um pair dropped 0.25 V in triode,
       and vbn ran into the limiter at five sevenths of vdd.
     - high
     - The NMOS stack was strengthened instead of the limiter moved: pair 16 um by 0.25 um, tail unit
       1.75 um, load unit 0.25 um wide to keep code 16 at tt in the centred window. vbn now needs at most
       0.71 V there. See the note on the replica loop at fast and hot.
     - ``replica`` and ``loop`` benches at every corner; crossing runs
   * - R5
     - The ring stalled as vcp returned from 0 V at tt and ff_cold, code 31, and at ff, -40 C with wcs
       passives.
     - high
     - The stronger stack of R4 removed the stall. The bench ramps vcp at 20 mV/ns, twice the fast end of a
       charge pump's slew during acquisition, because the replica loop lags more the faster vcp moves. See
       the note on the stall.
     - ``vc_range`` bench at every corner; ``vc_range`` at ff, -40 C, wcs outside CI
   * - R6
     - The shortest benches had not been run at the crossings of the ranges (fast and hot at 1.14 V, slow and
       cold at 1.26 V, passives against transistors).
     - medium
     - ``make crossings`` runs them. Every binding row that they carry holds. ck's duty cycle reads 0.552 at
       ss, 1.26 V, -40 C, outside the 0.45 to 0.55 that the project holds at tt, and is listed as open.
     - ``make crossings``, recorded in the characterisation record
   * - R7
     - A free-running ring read 0.15% high at a 2 ns settle against a 60 ns run, because vcp dips when the
       ring starts and refills through 2 kOhm.
     - low
     - The fixture ties vcp to its source until 1.5 ns in the frequency benches. The bias left is +0.006% at
       tt and -0.045% at ss_cold.
     - characterisation record, frequency measurement
   * - R8
     - The dummy loads of stages 1 to 3 took 2 to 5 fF less than the output buffer's input.
     - medium
     - The buffer's pair is 2 um, the dummy's inn device 5.8 um, and stage 2's dummy is turned round. The
       inputs match within 0.45 fF at tt, ss_cold and ff_cold.
     - characterisation record, stage loads; ``trim`` bench
   * - R9
     - The vc_range windows and the load unit size each had two sources.
     - low
     - The vc_range post finds the holds in the control source's own waveform, and the ``load_unit`` bench
       reads the unit from the netlisted delay_cell.
     - pytest (vc_range holds); ``load_unit`` bench
   * - R10
     - The drawn delay cell carries 69 fF of wire on each output against the 5 fF that its sizes assume, and
       the extracted ring runs at 0.599 GHz at code 16, tt.
     - high
     - Redrawn: unit loads stand in columns of four islands under one gate, the outputs run in Metal2 over
       their rows, the n-channel diode switches are gone and the pair is 12 um at minimum length. Each cell
       output now carries 28 to 32 fF and each ring net 39 to 49 fF, and code 16 runs at 1.238 GHz at tt on
       the extracted core. The wire estimates of the core's schematic are taken from the extraction.
     - full run of commit 901a38a; layout document
   * - R11
     - LU.b and the wide-metal spacing rules had no check of the project's own.
     - medium
     - Own KLayout scripts, with tests on layouts built at run time, run on the drawn core by ``make test``.
     - pytest; ``make rules``
   * - R12
     - No planted fault tested the layout.
     - medium
     - A patch to a copy of the layout script leaves stage 4's tail lines unjoined.
     - ``faults`` check of the ``ring_core`` configuration (caught by LVS)
   * - R13
     - The CI check took 35.7 minutes and 3.7 CPU-hours on four corners, over its budget of 30 minutes and
       2.5 CPU-hours, before a fifth corner was added.
     - medium
     - Frequency runs end one period after the measurement needs, the supply and jitter runs are shorter,
       vc_range ramps at 20 mV/ns, and code 0 of each mismatch sample runs at a step in proportion to its
       period. The maximum step stays at 10 ps elsewhere (R14).
     - CPU record in the characterisation record
   * - R14
     - The gear method's step sets a bias of its own: 10 ps reads -0.3% at 1.3 GHz and 20 ps -1.3%.
     - low
     - The step stays at 10 ps for every frequency against a limit. Its bias is common to neighbouring codes.
     - characterisation record, time step
   * - R15
     - Magic's netlist of the core took about five times the schematic's CPU in every bench, over the CI
       budget, and the first own extraction (the schematic's devices with Magic's capacitors) ran 10% fast.
     - high
     - The own extraction merges Magic's parallel fingers into one instance each with m and their drawn
       junctions: 1.2379 GHz against 1.2379 GHz for Magic's netlist in the osc bench at tt.
     - osc at tt on both netlists; failure note Own extraction faster than Magic's; pytest (extraction)
   * - R16
     - On the extracted core every diode segment switched on adds 11 to 20 fF of diode-gate wiring to the
       output, whatever its weight: the trim loses its binary steps and its reach at ss_cold.
     - high
     - Each segment's switch and parking devices are drawn beside its own diodes, and each diode-gate net is one
       Metal1 bar of 0.7 to 3.5 fF. The steps are regular again, the largest at the bottom of the range (R21).
     - trim at every corner in the full run of commit 85a2744; failure note Diode-gate wiring bends the trim
   * - R17
     - The ring does not start from a disabled state, and stops in the vc_range sweep at tt, ss_cold and
       ss_hot, with the redrawn cell's sizes.
     - high
     - vbn drooped 15 to 18% at code 31 when en rose. Charge-balance capacitors in the trim gates hand vbn back
       the tail nets' charge, and the kick is released 2.6 ns after en. Tail units of 4 um keep the tails
       saturated at the top of the Vc range and through the sweep. Every case at Vc 0.70 V and with vcp at
       0.25 V starts, and vc_range is met at every corner. With vcp held at 0 V code 31 still latches in common
       mode. With 3 um tails it started only with vbn near 0.5 V (transients with vbn held), below what the top
       of the range needed at ff_hot; that window was not measured again with the 4 um tails.
     - startup and vc_range in the full run of commit 85a2744 and at the crossings; failure notes Redrawn ring
       does not start and Common-mode latch at start-up with vcp at 0 V
   * - R18
     - ck's duty cycle reached 0.552 at ss, 1.26 V, -40 C with wcs passives.
     - medium
     - The output buffer mirrors both sides of its pair onto the output (failure note on ck's duty and the
       input level); 0.488 to 0.506 at the five corners and four crossings on the schematic core.
     - osc at every corner and crossing; crossings section of the characterisation record
   * - R19
     - replica_track read 25.8 mV and the replica loop had no unity crossing at ff_hot, code 31,
       Vc = vdd - 0.25 V: the fixed vbn limiter's soft turn-on loaded vbn at 0.79 V, while the stack needed 1.03 V.
     - high
     - The fixed limiter is removed, and wider tail units lower the vbn that the stack needs there: 0.67 V with
       3 um units (replica bench on a copy of commit 589fba1 with that change) and 0.54 V with the present 4 um
       (replica bench at ff_hot in the clean-clone CI check of commit 2bde5e2).
     - replica and loop at every corner and crossing; failure note Replica loop without gain at fast and hot
   * - R20
     - Each ring net carried 40 to 50 fF of wire, 7 fF of it between the two outputs of a cell, which counts
       twice, against about 10 fF in the plan.
     - high
     - Outputs drawn over their own rows at the row edges, stage links in Metal5, no supply line between the
       outputs. Each ring net carries 31 to 38 fF and each output pair 1.7 fF, and the ring runs 13 to 16%
       faster.
     - osc at tt, ss_cold and ff_hot on both drawings; layout document; failure note on the core's wire load
   * - R21
     - Code 31 at ss_cold runs at most 0.87 to 0.91 times as fast as code 16 at tt, so the centred row and the
       trim window at ss_cold cannot both hold, and one unit on 16 base units is a step near 4% by itself.
     - high
     - The cell is centred for the window: code 31 at ss_cold and code 0 at ff_hot lie on either side of
       1.25 GHz, every corner trims to within 3%, and code 16 at tt runs at 1.44 GHz. The centred and trim_step
       rows stand in the pending list with the sizes that were tried.
     - trim at every corner and osc at tt in the full run of commit 85a2744; failure note Trim window against the
       corner span
   * - R22
     - With the wiring redrawn, the supply sensitivity at ss_hot, code 31 read 0.532 against 0.5.
     - medium
     - The tail unit went from 2 um to 3 and then 4 um, and the sensitivity fell with each step:
       0.635, 0.552 and 0.413 in the supply bench at ss_hot on copies with each width.
     - supply at every corner in the full run of commit 85a2744
   * - R23
     - A model with one self-loading share for every Vc missed the transistors by up to 3.89% at tt and 4.20% at
       ss_cold, because the trim range falls as Vc rises (f(31)/f(0) 2.187 at Vc 0.62 V, 1.983 at 0.90 V at tt).
     - high
     - The self-loading share grows as a power of Vc. Fitted at codes 4 and 27 and Vc 0.65, 0.75 and 0.85 V, the
       model lies within 1.57% (ss_hot) to 1.92% (ff_cold) of the nine compared runs.
     - model bench at every corner in the full run of commit 11ae853; failure note Model with a fixed
       self-loading term
   * - R24
     - The model runs 1.4% under the transistors at code 0 at ff_hot, so the logic picks code 1 from it where the
       transistor trim picks code 0, and code 1 runs at 1.2857 GHz (+2.86%), close to the trimmed row's 3%.
     - medium
     - None in the logic: the pick lies within one code of the transistors' pick, as the specification asks. The
       model's code-0 error follows the segment weights, which the work on equal trim units addresses.
     - make pinned-code on commit 77a0fc3 (ss_cold code 29 at +0.71%, ff_hot code 1 at +2.86%)
   * - R25
     - Code 31 at ff_hot runs at 2.594 GHz at Vc 0.80 V, so ring/32 reaches 81 MHz against the 80 MHz that the
       plan allows the logic's synchroniser.
     - low
     - None: each level of ring/32 still lasts 6.2 ns against a 5 ns reference period, so no edge is lost, and
       the search tries code 31 only where the ring runs slow.
     - trim bench at ff_hot in the full run of commit 11ae853; logic bench cases beyond both ends of the range
   * - R26
     - vbn falls by 8.99% at ff_cold and 12.68% at ff_hot when en rises at code 31 with Vc 0.25 V below the supply,
       against the plan's 5%.
     - medium
     - Fixed. The balance capacitors are unit squares 1.15 times the earlier area, 2^k per bit and one per base
       unit, sized from the charge the tails draw at enable. vbn then falls at most 2.13% (ff_cold) and 1.16%
       (ff_hot) there. vbn rises after en instead by up to 13% and is back within 1% 24 to 28 ns later.
     - make standby on commit 77a0fc3; the standby bench with signoff sim at every corner on commit 3dc96ee;
       failure note vbn droop at enable at the top of the Vc range
   * - R27
     - The clock tree of the trim logic put 16 loads on its root buffer against the kit's fanout limit of 8 with a
       buffer every 100 um.
     - medium
     - A buffer every 50 um and leaf clusters of 8. No slew, capacitance or fanout violation remains.
     - flow bench in the full run of commit 11ae853; failure note Clock tree root over the fanout limit
   * - R28
     - In the transistor check of the Vc-to-frequency response, the fixture's 2 kOhm and 2 pF put a 4.9 ns lag on
       vcp, near the replica loop's 6.5 ns time constant, and a fit through it (the first period after the step
       included) read the immediate step 5.1% low.
     - low
     - The step run shorts the 2 kOhm, so vcp follows within 2.3 ps. The step run then agrees with the model's
       final step within 2.20%, the immediate step within 2.33% and the time constant within 0.44%.
     - make response on commit 77a0fc3
   * - R29
     - The trim's segments weighed 0.76 to 0.98 of their unit count against the base units, so the steps where a
       carry ripples were the largest (4.92% at tt and 5.27% at ff_cold from code 15 to 16). The base units had
       no diode switch and every segment unit had one.
     - high
     - Every unit of the trim is the same drawn unit, the base units with their switch held on, and the switch
       and parking device are the same width a unit in every segment. The weights now lie within 3.4% of the
       unit counts at ss_cold but within 11.5% at ff_hot, and stand pending (segment_weights).
     - trim bench at every corner in the full run of commit 6049675, which prints the fitted weights; failure
       note Diode switches that let go at the low level
   * - R30
     - The p-channel diode switch, with its gate at vss and its body at vdd, hardly conducts at a low level of
       0.25 to 0.56 V at the slow corners, so the diode's gate lags its drain. With the switch in the base units
       too, code 0 at ss_cold fell to 0.43 GHz.
     - high
     - The diode switch is an n-channel device, drawn below the segment rows outside the well. Code 0 at
       ss_cold ran 51% faster on the schematic and the self-loading r N fell from 0.22 to 0.25 to 0.06 to 0.11.
     - trim bench at five corners on the extracted core (attempts 1 and 2 of the failure note) and on the
       schematic
   * - R31
     - With 16 base units the first step is 1/(N (1 + (N + 1) r)), near 5%, above the 4% row, and 18 to 20 base
       units narrowed the window below the corner span.
     - high
     - 24 base units of 0.3 um by 0.33 um, chosen from the fitted r and spread of the n-channel cell. The
       largest step is 3.51 to 3.92% and the window keeps 1.25 GHz at both ends with about 5% to spare.
     - trim bench at every corner in the full run of commit 6049675 (trim_step, reach_slow, reach_fast)
   * - R32
     - Code 16 at tt ran at 1.432 GHz, above the centred row's 1.3125 GHz, because code 31 at ss_cold reached at
       most 0.91 times code 16 at tt.
     - medium
     - The n-channel switch took most of the slow-corner deficit, and the load unit's length set code 16 at tt
       to 1.302 GHz in attempt 7.
     - osc bench at tt in the full run of commit 6049675 (centred)
   * - R33
     - On an output at vdd (the replica's high side, or a ring output at its top) the diode-gate net of a unit
       that is switched on is held only by leakage, and the operating point of the trim bench at ss_cold failed
       at code 9.
     - medium
     - Every configuration gives ngspice rshunt=1e12, 1.2 pA at 1.2 V on each node, far below the devices'
       leakage.
     - trim bench at ss_cold (attempt 2 of the failure note, run again)
   * - R34
     - The startup bench printed no figure at all while the cases with vcp at 0 V latched, so the startup and
       startup_vcp025 rows, met at every corner, had no value.
     - low
     - Each case prints its own figure. A case that never reaches full swing prints none and a line saying
       why, and the bench fails only on a missing or garbled run.
     - startup bench at every corner; tests of the post
   * - R35
     - With vcp held at 0 V the replica cannot reach its low level, the amplifier drives vbn to its ceiling and
       the four stages latch in common mode. No fixed limit of vbn serves both this start and the top of the
       Vc range at ff_hot.
     - high
     - vcp_floor holds the amplifier's reference at a quarter of vdd while vcp is below vdd/8, inside the start
       window that held references measured at the five corners and at ss_bcs (0.22 to 0.27 of vdd).
     - startup bench in the full run of commit 6049675 and make crossings on it; failure note Common-mode latch at
       start-up with vcp at 0 V
   * - R36
     - The tail unit's size was typed by hand in three places (the delay cell, the balance capacitors and the
       output buffer's tail), and the base count in the model.
     - low
     - xschem/units.py holds the tail unit and the base count. The three generators and the model read them,
       and the balance capacitor of the base tails follows the base count.
     - tests of the generated sheets and of the model's base count
   * - R37
     - The two output lines under each segment row, 0.5 um apart over most of the cell width, coupled a cell's
       outputs by 10.7 fF.
     - medium
     - The lines stand 1 um apart, as every output line does elsewhere in the cell, and the coupling is 6.7 fF.
     - make extract; attempt 6 of the failure note Diode switches that let go at the low level
   * - R38
     - The vcp hold run (vcp at 0 V for 1 us, then released) had been measured on an earlier circuit, at tt and
       ss_cold only.
     - low
     - Run again at tt, ss_cold and ff_cold with the vcp floor: back within 1% in 37.9, 34.2 and 42.8 ns,
       against the 200 ns of the make target.
     - make vc-hold configuration on commit 6049675 (characterisation record, section vcp held at 0 V)
   * - R39
     - With the base count held at 24, the trim fit reads every segment as lighter than a base unit at the fast
       corners (0.940 of a unit at ff_hot on the extracted core, clean-clone CI check of commit 8a193d7)
       although every unit is drawn alike, so the segment_weights row misses by a factor common to the five
       segments.
     - medium
     - None in the circuit. On the schematic, units written identical device for device, with ideal bias and
       on lines, still weigh 0.920 (ff_hot) to 0.956 (ss_hot) of a base unit, and 0.964 to 0.970 with ideal switches, with 16
       or 32 base units alike: over the codes the frequency rises less than f = a x / (1 + r x) says. The row
       stays pending as out of reach, and the trim bench prints the unit weight and the spread between
       segments beside it.
     - 29 trim runs of the schematic at one corner on copies of commit 372c248; failure note Diode switches
       that let go at the low level, section Weights against the base units
   * - R40
     - Segment 0's diode switch and parking device are single 0.15 um fingers with contact pads, twice the
       junction a unit of the wider ones, and its diode-gate nets carry 0.69 fF of wire for one unit, so it
       weighs 4 to 6% less than the other segments at tt and the fast corners (spread 3.54 to 6.05% on the
       extracted core).
     - low
     - Open. One switch and parking device a unit gives a spread of 0.4 to 0.8% on the schematic but costs 8 to
       14% of frequency there and about 20 um of cell width by estimate; not drawn. With every segment at the
       unit weight the fit of the extracted core's codes gives a largest step 0.07 to 0.13% smaller than the
       measured 3.51 to 3.92% (codes 1 to 2), so trim_step does not depend on it (clean-clone CI check of
       commit 8a193d7).
     - the trim bench's weight_spread_pct at every corner in the clean-clone CI check of commit 8a193d7;
       runs 12 to 16 of the same section
   * - R41
     - The Vc step on transistors settled with 6.42 ns at tt against 7.55 ns from the -3 dB point of T/(1 + T)
       in the loop bench (-14.9%, make response on commit 4718c8b), and after the sleep pin with 4.04 ns
       against 7.43 ns and an immediate step 23% low (commit d45f37f).
     - medium
     - The loop bench's ac holds for the ring stopped at its operating point, where the ring's side of vbn
       carries 6.32 pF against 4.88 pF over a running ring's cycle, so the running loop is about 20% faster.
       The sleep switch also puts a lag of 0.75 ns on vcp_int. The model takes wp from a step at the loop's
       break with the ring running (26.54 MHz, 6.00 ns) and the lag as an input pole. The step run then agrees
       within +1.9% on the time constant, +2.5% on the immediate step, +0.31% on the final step and +6.0% on
       the lag.
     - make response on commit c148cda; failure note Response time constant taken from the stopped ring
   * - R42
     - After the sleep pin the loop bench found no operating point at four corners, and the replica, trim,
       supply, model, jitter and mismatch benches lost theirs at some corners and samples.
     - high
     - The fixture's supply ramps are pwl sources in series with dc sources and stand at 0 V unless a bench
       ramps them, since source stepping does not scale a pwl source. The free-running benches hold ready and
       kick where they stand with en high, the loop bench runs every case in a fresh ngspice with aids tried
       in turn, and a PMOS that gave the ready timer's edge positive feedback was removed.
     - failure note Loop bench without an operating point; clean-clone CI check of commit 97b67d4
   * - R43
     - vbn rises by up to 13% after enable since the balance capacitors were sized for the fast corners, and
       takes 24 to 28 ns to return within 1%, while the ring runs fast.
     - low
     - None. No row limits it, and the start-up rows hold.
     - the standby bench with signoff sim at every corner on commit 3dc96ee
   * - R44
     - en rising with vcp held at 0.13 V latched the ring at ff_cold and ff_hot, as the floor's comparator did
       not decide.
     - low
     - None, outside the control range. The port tables say where en may rise.
     - no bench
   * - R45
     - A re-enable 2 ns after en fell found vbn 18 to 64% low and reached full swing after 15 to over 23 ns.
     - high
     - Balance capacitors on the switched tail nets, on lines that fall after the pass gates close.
     - restart row
   * - R46
     - The fixture referred Vc to the supply source, so the pins saw Vc 0.797 V and the benches read code 16
       1.3% slow.
     - medium
     - Vc referred to the vdd pin; loads 0.34 um long.
     - osc bench, centred and integration rows
