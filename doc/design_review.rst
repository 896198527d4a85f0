.. ---------------------------------------------------------------------------
.. design_review.rst  Faults found in the plan and their tests
.. ---------------------------------------------------------------------------

=============================
krill-ledger design review
=============================

1. Findings
===========

The plan was read against the specification by reviewers who took no part in it, each working concrete
cases through it. The table below holds every fault they could show, with its severity, the fix taken into
the plan and the test or run that covers it. Status names the run of this tree that was last seen to pass
or fail the test. The whole run is the `make test` of `.ci/run` on a clean clone of this tree (commit
100143e) on 26 December 2026, pinned to two cores. Its macro benches simulate the extracted core inside
the schematic periphery, and the slices and sigma benches place the far cell of that extraction in
schematic columns with the wire estimates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A write of 0 left node n of every cell in its column at 0 V. A later write with that column masked
       joined a stored 1 to n through MNA, a step of about 250 mV at ff_hot.
     - Misses the 150 mV half-select limit unseen by the planned bench
     - Self-timed write in which WL falls first, WBL returns high while WS is still high, and WS falls last,
       so n of every written column is left high
     - halfsel, after one preconditioning write of each polarity to the masked column
     - Met (whole run, halfsel, 20 samples a corner, 55.5 mV at most, at sf_cold)
   * - 2
     - A 1 is charged through MNB and MNA to VDD less a body-raised threshold, near the trip of MNR at
       sf_cold and ss_cold, and no locked row writes under mismatch.
     - Failed bits at slow corners
     - MNA and MNB are nfet_01v8_lvt, MNR is a wide lvt device against a weak long MPR, and tWS is sized
       against the slowest write of a 1
     - halfsel write_errors and t_write_ns of the written cells over 20 samples at every corner
       (rows halfsel_write_errors and halfsel_write_time)
     - Met (whole run, halfsel, 20 samples a corner, 0 errors, 1.25 ns at most, at ss_cold; sigma_write1 7.04 sigma at ss_cold)
   * - 3
     - With flip-flops, every enable pulsed for one clock-to-Q at each edge with the old CE, WE and address,
       so a read after a write raised the old row's WL.
     - Breaks Q hold and risks a write to the wrong word
     - Transparent-low input latches, every enable CLK gated with a settled level
     - address bench (rows address_bits and address_q_hold)
     - Met (whole run, address at tt and ss_cold, 0 and 0)
   * - 4
     - The end of a read (LEN closing, precharge, RWL falling) came from the falling edge in no order, and a
       clock stopped high left RWL up.
     - Breaks a read, spends energy, loses standby with the clock high
     - Self-timed read: LEN closes, then RWL falls, then precharge resumes, all from the rising edge
     - checker reads every bit in both directions; standby takes the clock stopped low and high
     - Met (whole run, checker, 0 bit errors at the five corners)
   * - 5
     - From the operating point every cell starts in one state, so a checkerboard flips half of them in one
       direction and a write polarity that never works still reads back clean.
     - Function and write-time rows pass on a broken circuit
     - Every cell is preset by .ic to the inverse checkerboard, so every cell flips
     - checker bit_errors and t_write_ns on all 256 cells, both directions
     - Met (whole run, checker: every cell flips and is timed at the five corners, 1.19 ns at most at ss_cold)
   * - 6
     - Thirty-eight flip-flops and some 90 line-holding stages of the periphery leaked about 0.75 uA at
       ff_hot, taking the macro to about 1.9 uA.
     - Standby limit at risk
     - Latches in place of flip-flops, hvt PMOS and long channels in every holding driver, a budget of
       array 1.0, control 0.25 and drivers 0.35 uA
     - standby i_standby_ua with each supply's share
     - Met (whole run, standby at ff_hot, 0.066 uA)
   * - 7
     - The flip-flops' clock energy came to about 1.8 pJ a cycle, so a read reached about 3.6 pJ.
     - Margin on read energy
     - Latches, with the D and M latches clocked only in write cycles
     - checker e_read_pj at tt
     - Met (whole run, checker at tt, 3.97 pJ)
   * - 8
     - Capture through a flip-flop and clock buffer took 1.2 ns at ss_cold, and the read path reached
       4.1 ns against a 3.5 ns target.
     - Margin on read access
     - Transparent-low latches move the decode into setup, and access starts at the RWL enable
     - checker t_access_ns at every corner
     - Met (whole run, checker, 2.64 ns at ss_cold and 2.43 ns at sf_cold)
   * - 9
     - A whole-macro transient of about 4,300 devices costs near 19 CPU minutes a corner, and 100
       half-select runs at 2 minutes came to about 50 minutes of CI on 8 cores.
     - Over the 30-minute aim of CI
     - Runs budgeted in CPU minutes, the slice preset by .ic with node n set by real writes, a short slice
       clock, latches in place of flip-flops
     - .ci/run prints the CPU time of each configuration
     - Met against the present aim of 100 minutes pinned to two cores: 96.3 and 99.8 minutes (190.5 and 197.3 CPU minutes) in two whole runs, with little room (finding 18)

2. Second reading
=================

A second reading of the plan and the specification, with no simulation, added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 10
     - Standby was taken with one stored pattern. A cell holding 1 has three single off devices across
       the supply and a cell holding 0 has two, so the worst pattern can draw some 20% more than the
       one measured.
     - Standby limit passed on a pattern that is not the worst
     - All zeros and all ones are written, each with the clock stopped low and high, and the largest sum
       of the VDD and VDDA currents is the figure
     - standby (row standby_leakage)
     - Fixed (whole run, standby at ff_hot: zeros 0.061 and 0.066 uA, ones 0.051 and 0.057 uA, clock low and high after a write)
   * - 11
     - Two address bits latched onto one decoder input make words 0 and 8 share a row. A write followed by
       a read of the same word passes, and so does the checkerboard.
     - A macro with 8 usable words passes every bench
     - The address bench reads all 16 words again after all 16 address-unique words are written
     - address (row address_bits)
     - Fixed (whole run, address at tt and ss_cold; tests/test_address.py shows the aliased read counted)
   * - 12
     - Measured from its level before the sequence, every cell of the written column ends a full swing away,
       and leaving those cells out hides the floating stored 0 under an open footer.
     - Half-select figure either fails a correct circuit or misses the worst cells
     - The reference of each cell is its level just before each write, and all 15 unaddressed cells of the
       written column are judged with the masked column
     - halfsel dv_max_mv (row half_select)
     - Fixed (halfsel; tests/test_halfsel.py)

3. Review of the first cut
==========================

A reading of the netlists and benches of the first cut, with short runs of a reduced read path (schematic,
nominal, no mismatch), found the faults below. The table also holds the repairs that the CI time and the
sense latch needed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 13
     - With the trapezoidal rule and a 2 ns step cap, the 1 ns LEN pulse at sf_cold was three solution
       points and overshot the rail by 0.19 V, and the checker at sf_cold lost 56 fresh reads.
     - Figures not converged, a miss that is not the circuit's
     - One step control for every macro and slice bench: Gear's method, KLU, device bypass and a 0.25 ns
       step cap (Design failures, sections 9, 10 and 14)
     - A recorded run of the checker at ss_cold and sf_cold with the cap halved
     - Open for the write time: with the cap halved no bit moved and access and read energy moved under 1%, but the write time moved 5.1% at ss_cold and 3.2% at sf_cold; at reltol 1e-4 it settles within 0.6% at twice the run time (Verification, section 4); on the pending list as step_convergence
   * - 14
     - The block benches' wire estimates (30 fF on the enables, RC on the row lines, 10 fF on Q) were
       used by no macro bench, and at sf_cold they cost 0.23 ns of read and 0.13 ns of LEN width.
     - Optimistic figures
     - Estimates in the macro top level and the slices' columns, and the drawn core's own extraction
     - Every macro bench and slice
     - Fixed (whole run)
   * - 15
     - RLE, PCHN, WLE and WBLE were gated by CLK and LEN and WSG were not, so CLK high for 2 ns at sf_cold
       lost a read 1, and under about 4.4 ns high ended WL and WBL together at ss_cold.
     - Breaks a read and a write with a short clock high time
     - Each sequence starts from a latch set by a pulse at CLK rising and reset by its own end, and the
       input latches are held shut until both sequences end. Least CLK high and low times are stated
     - clocks at ss_cold and ff_hot (rows clocks_bits and clocks_q_hold)
     - Met (whole run, clocks at ss_cold and ff_hot, 0 and 0)
   * - 16
     - Every macro bench wrote with all mask bits high and the slice drove the WS gates from the bench,
       so a mask tied high passed CI.
     - A broken mask passes
     - Walking and alternating masks in the address bench, inputs moved at the setup and hold limits
     - address at tt and ss_cold (rows address_bits and address_q_hold)
     - Met (whole run, address at tt and ss_cold, 0 and 0)
   * - 17
     - A clean read at sf_cold under another integration method is not margin in the sense latch.
     - Read path not shown under mismatch
     - A bench of one read column with its read sequence, decoder and sense, under mismatch
     - readcol, 20 samples at sf_cold and ss_cold (rows readcol_errors and readcol_access)
     - Met (whole run, readcol on the drawn cell, 0 errors in 40 samples, 2.64 ns at most)
   * - 18
     - The whole sign-off took 321 CPU minutes and 74 minutes on 8 cores.
     - Over the 30-minute aim of CI
     - KLU, bypass, one preset node a cell, standby windows of 100 ns, couplings under 50 aF grounded in
       the extracted core, parallel runs limited by memory
     - make test prints the time of each step and the whole
     - Met against the present aim of 100 minutes pinned to two cores: 96.3 and 99.8 minutes (190.5 and 197.3 CPU minutes) in two whole runs, with little room (Design failures, section 17)
   * - 19
     - Standby with the clock stopped high followed an idle edge, not an access, and the read energy was
       taken over a window that held the tail of the write before it.
     - Standby and energy taken in easier states
     - Each stop follows a real write or read, and the energy runs from a read's edge to the next edge
     - standby at ff_hot, checker at tt
     - Met (whole run, standby at ff_hot, 0.066 uA at most; checker at tt, 3.97 pJ at most)

4. Review of the model and the self-test controller
===================================================

The model, its characterisation, the controller and the planted faults were read against the specification
once built, with runs of the model command on patched copies. The table holds what was found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 20
     - The model's clock check compared the replay's summed, rounded delays with the least high time, and
       flagged a legal 2 ns high phase (Design failures, section 18).
     - A correct clock read as a violation, a write spoiled
     - Replay times typed in whole picoseconds, the check allowed the 1 ps resolution
     - model bench: the replay's reads (replay_errors) and model_agreement at every corner
     - Met (whole run, model at the five corners, 0 replay errors, 2.02% at most)
   * - 21
     - A planted fault in the netlist of a drawn cell voids every run with the extracted core, because the
       extraction no longer matches (Design failures, section 19).
     - A fault that crashes its row is no catch
     - The model's fault is placed in the undrawn read sequence and the hold fault in the cell's halves
     - faults check of signoff/krill.toml
     - Met (whole run, faults: hold_snm, model_access and bist_bench each failed under its patch)
   * - 22
     - March C- with solid backgrounds cannot detect a coupling fault between two bits of one word.
     - Coverage gap of the self-test
     - None: the specification names March C- and its elements. The gap is stated in the datasheet, and the
       bench's coupling faults lie between words
     - bist (row bist_bench)
     - Open by design: no intra-word coupling fault is injected (whole run, bist, 0 failures over 16 faults)


5. Review of the margins
========================

A reading of the netlists and waveforms of the signed-off tree, with short runs of the cell and the
slices, found the margins below thinner than the results table showed. The table holds them with the
faults met while they were widened.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 23
     - With the drawn cell's extracted loads, the write of 1 reached its 2 ns limit about 4.5 sigma from
       nominal at ss_cold along its worst direction (MNR, MNA, MNB and MPL weakened), 4.3 sigma in the first
       cut of the sigma bench. Its slowest write rests near the write stack's pass level.
     - A cell in some thousand macros fails to write a 1 at the slow corner
     - MNA and MNB 1.0 um, MNR 2.0/0.25 um in two fingers, MPL 0.64 um, MNL and MNF 1.5 um, cell redrawn
       at 4.45 by 2.67 um (Design failures, sections 22 and 23)
     - sigma_write (row sigma_write1 at ss_cold and fs_hot), halfsel, standby, snm
     - Met (whole run: sigma_write1 7.04 sigma at ss_cold and 17.25 at fs_hot; halfsel 55.5 mV at most; standby 0.066 uA; snm 536.8 mV at least)
   * - 24
     - The read enables rose over about 1.2 ns, PCHN stood near 0.9 V as RWL crossed half the rail, LEN
       was a 1.5 ns triangle peaking at 1.50 V on 1.62 V, and Q was within 10% of its rail only 0.18 to
       0.20 ns before LEN fell (whole macro at sf_cold, ss_cold and ff_hot).
     - A read captured on a partial level under mismatch, precharge fighting the read stack
     - A sharp stage after each delay tap of a hand-written krill_rdseq, RLE started from the PCHN line
       (Design failures, section 27)
     - readcol at ss_cold and sf_cold over 20 samples (rows readcol_precharge_lead and
       readcol_capture_margin); the checker prints the edges at every corner
     - Met (whole run: readcol over 40 samples, PCHN lead 0.319 ns and capture margin 1.09 ns at least, at sf_cold, edges 0.08 to 0.14 ns; checker edges 0.09 to 0.16 ns at the five corners at reltol 1e-3)
   * - 25
     - The half-select and read-column slices carried the schematic cell with wire estimates, so their
       figures did not judge the drawn cell.
     - Half-select and read figures optimistic
     - The slices place the far cell of the extracted core, its devices and every capacitor on its inner
       nets, in their columns (benches/drawn.py)
     - halfsel at the five corners, readcol at ss_cold and sf_cold, 20 samples each
     - Met (whole run: halfsel 55.5 mV at most and 0 write errors at the five corners; readcol 0 errors, 2.64 ns at most)
   * - 26
     - Every margin of the cell was a nominal figure or the worst of 20 or 40 samples, which says nothing
       of the rate of failure of 256 cells.
     - Margin unknown beyond about 3 sigma
     - The sigma benches give each failure of the cell as a distance in sigma at its two nearest corners,
       checked once against 50 of signoff's samples (Verification, section 3)
     - sigma_write, sigma_read, sigma_halfsel and sigma_hold (rows sigma_write1, sigma_write0, sigma_read,
       sigma_halfsel and sigma_hold)
     - Met (whole run: write of 1 at 7.04 sigma at ss_cold, a read at 17.24 sigma at fs_hot, no failure within 20 sigma in the other runs)


6. Review of convergence and the lesser cases
=============================================

A reading of the signed-off tree asked how far the integration moves each figure, whether the sign-off
fits a two-core machine inside CI's cut-off, and closed the lesser cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 27
     - No figure was shown against a run with tighter step control, apart from the checker's write time.
       At reltol 1e-3 the read column's capture margin moved 7% and its enable edges up to 40%, the
       core's write time 10%, and the half-select slice's spread over samples was mostly the
       integration's.
     - Figures whose error is unknown, two of the project's rows off by more than 2%
     - The read column and the core's bench run at reltol 1e-4 in their own decks. The checker, the
       standby bench and the half-select slice keep reltol 1e-3 within the budget, their errors stated and
       the references quoted in the datasheet (Design failures, sections 31 and 32)
     - One reference run of every bench at its worst corner outside CI (Verification, section 4)
     - Met for the read column and the core's bench (within 1.9%) and the sigma benches (within 1.8%).
       Stated for the others, each row at least three times its error inside its limit. The checker's
       write time stays on the pending list as step_convergence
   * - 28
     - The whole make test took 96.3 to 99.8 minutes pinned to two cores, a spread as large as the room
       left under 100 minutes.
     - CI over its cut-off on a slower day of a two-core machine
     - The core's configuration runs beside the macro's, and the tighter tolerances of row 27 are kept to
       the two short benches (Design failures, section 33)
     - `.ci/run` on a clean clone pinned to two cores, make times
     - Met (whole run of commit 100143e: 93.2 minutes and 184.2 CPU minutes for make test, 93.2 minutes
       for .ci/run, SIGNOFF PASS on both configurations)
   * - 29
     - The model checked the CLK phases but not the setup and hold of CE, WE, A, D and M, so a violating
       input read back as valid data.
     - The model passes what the macro may not
     - Setup 1.5 ns and hold 0.5 ns checks on every input pin, the affected access made unknown; the
       records bench plants one of each
     - model bench (rows model_setup_flag and model_hold_flag)
     - Met (whole run, model at the five corners: each flag 1, with 0 errors in every record)
   * - 30
     - The sense output dipped to -0.3 V on one solution point as RBL fell.
     - Integration fault or a stress of the circuit, unknown
     - None needed: a 5 ps step shows -0.39 V over 0.32 ns, the coupling of the falling RBL through the
       gates of MPS and MNS onto so and the floating foot (Verification, section 4)
     - readcol at sf_cold, sample 1, at 5 ps and reltol 1e-4, outside CI
     - Closed by analysis: the circuit's, harmless to the latch
   * - 31
     - Half of the columns sit beside a tap strap or the array's edge with no dummy.
     - Edge cells unlike the cells that the benches judge
     - None needed: edge cells differ by at most 1.7% of their wiring on q, and the models carry no
       layout-dependent effect that an edge would change (Verification, section 1)
     - make edge on the full extraction; sigma_write and sigma_halfsel at ss_cold on four cells, outside CI
     - Closed: write of 1 between 6.99 and 7.04 sigma over the four cells, no dummy drawn
   * - 32
     - No bench ramped the supplies from zero.
     - Power-up behaviour unknown
     - None needed: the start latches clear themselves as VDD rises. A power-up bench ramps VDD and VDDA
       together from 0 V with CLK and CE low, then writes and reads (Verification, section 5)
     - powerup at ss_cold and ff_hot (1 us ramp) and powerup_slow at ss_cold (10 us), outside CI
     - Met (one run each, extracted core: no WL, RWL or WS pulse, every sequence idle and every RBL
       precharged at the end of the settling, 0 bit errors in the first reads)
   * - 33
     - make sim, the README's first command, failed on a fresh clone because it did not build the
       extraction.
     - A new user's first command fails
     - Every make target depends on what it needs: the environment, the drawn core and its extraction,
       and for make datasheet and make times a whole run
     - make sim on a fresh clone with an empty HOME
     - Met (make sim on a fresh clone of commit 7d0c87a with an empty HOME built the environment, the core
       and its extraction and ran the checker at tt in 697 s, 0 bit errors)


7. Review of the retention standby
==================================

A reading of the retention standby of the plan, with VDDA lowered in standby to hold the data at less
leakage, asked at what level the cell still holds its data under mismatch at every corner, what the
macro must do to enter and leave the mode, and whose leakage remains once the array is lowered.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 34
     - The array at 0.8 V was shown only at tt and 27 C on nominal devices (the stretch row). At sf_cold
       the nominal cell's static noise margin at 0.8 V is 153 mV, 92 mV at 6 sigma, and the cell holds
       at 6 sigma only down to 0.670 V.
     - Data lost in retention at a cold corner if the level were taken from tt
     - The data-retention voltage at 6 sigma at the five corners and both temperature ends, from walks
       to the least margin on the sphere; the retention level 0.8 V stands 0.13 V above the largest
     - sigma_retention at sf_cold (row retention_drv, at most 0.7 V); the five-corner run outside CI
       (Verification, section 10)
     - Met: 0.670 V at sf_cold (whole run)
   * - 35
     - A closed lobe of the butterfly still shows a small positive square, the tail beyond the one
       stable point left, so a search on the largest square found the cell holding down to its foot.
     - Retention voltage far too low
     - The static noise margin of each value, below zero once the value is lost (Design failures,
       section 36)
     - tests of the signed margin in tests/test_snm.py; sigma_retention
     - Met (the nominal cell at sf_cold: -31 mV at 0.5 V, where the largest square gave 0.03 mV)
   * - 36
     - With VDDA still lowered, the standby bench's own reads missed bits, and no sequence into and out
       of the mode was stated or run at a slow corner.
     - Data read wrong after a retention standby
     - A stated sequence (entry one least period after the last edge, ramps of at most 10 mV/ns, the
       first edge 20 ns after VDDA is back). The checker holds its checkerboard in retention for 1 us
       between its writes and its reads at every corner
     - checker at ss_cold, sf_cold and ff_hot (rows retention_bits and retention_first_read)
     - Met: 0 bits at the five corners, the first read 2.692 ns at ss_cold (whole run)
   * - 37
     - With the array at 0.8 V the periphery's own leakage on VDD, with the write bitlines' leakage into
       the cells, is two thirds of the macro's: 0.0281 of 0.0426 uA at ff_hot.
     - The retention aim of 0.04 uA missed
     - Own input latches in place of the kit's, l=0.18 on the periphery's devices that are off in
       standby where no timing needs them, and stacks ordered so that no inner node charges after the
       clock stops (Design failures, sections 44 to 46)
     - standby at ff_hot, four windows in retention (row retention_leakage)
     - Met: 0.0328 uA (VDD 0.0182, VDDA 0.0145), all zeros with the clock low (whole run)
   * - 38
     - The model had no array supply, so a system bench could not see data lost in retention or an
       access too soon after it.
     - The model passes what the macro may not
     - VDDA is a real input. Cells become unknown under the nominal cell's data-retention voltage, an
       access with VDDA low or inside the recovery time is counted and made unknown, and the standby
       current follows VDDA through a characterised table
     - model bench (rows model_retention_reads, model_retention_loss_flag and model_retention_access_flag)
     - Met at the five corners (whole run)


8. Review of the output load
============================

A reading of the datasheet against the macro benches asked which load on Q its access figures hold for.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 18 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 39
     - Every macro bench loads each Q with one sky130_fd_sc_hd__inv_1 beyond 10 fF, and no document named
       that load.
     - Access longer than documented
     - The datasheet and the README name the load
     - None, text only
     - Written (datasheet, sections 5 and 7)
