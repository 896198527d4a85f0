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
or fail the test, on the schematic with estimated wire loads.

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
     - Met (halfsel, 20 samples a corner, 61.6 mV at ff_hot)
   * - 2
     - A 1 is charged through MNB and MNA to VDD less a body-raised threshold, near the trip of MNR at
       sf_cold and ss_cold, and no locked row writes under mismatch.
     - Failed bits at slow corners
     - MNA and MNB are nfet_01v8_lvt, MNR is a wide lvt device against a weak long MPR, and tWS is sized
       against the slowest write of a 1
     - halfsel write_errors and t_write_ns of the written cells over 20 samples at every corner
       (rows halfsel_write_errors and halfsel_write_time)
     - Met (halfsel, 20 samples a corner, 0 errors, 1.08 ns at ss_cold)
   * - 3
     - With flip-flops, every enable pulsed for one clock-to-Q at each edge with the old CE, WE and address,
       so a read after a write raised the old row's WL.
     - Breaks Q hold and risks a write to the wrong word
     - Transparent-low input latches, every enable CLK gated with a settled level
     - address bench (rows address_bits and address_q_hold)
     - Met (address at tt, 0 and 0)
   * - 4
     - The end of a read (LEN closing, precharge, RWL falling) came from the falling edge in no order, and a
       clock stopped high left RWL up.
     - Breaks a read, spends energy, loses standby with the clock high
     - Self-timed read: LEN closes, then RWL falls, then precharge resumes, all from the rising edge
     - checker reads every bit in both directions; standby takes the clock stopped low and high
     - Met at four corners; open at sf_cold, where the checker under the trapezoidal rule loses fresh reads as LEN closes (56 bit errors) and Gear's method reads the same design clean
   * - 5
     - From the operating point every cell starts in one state, so a checkerboard flips half of them in one
       direction and a write polarity that never works still reads back clean.
     - Function and write-time rows pass on a broken circuit
     - Every cell is preset by .ic to the inverse checkerboard, so every cell flips
     - checker bit_errors and t_write_ns on all 256 cells, both directions
     - Met: every cell flips and is timed at the five corners, 0.67 ns at most (checker); the read errors at sf_cold belong to finding 4
   * - 6
     - Thirty-eight flip-flops and some 90 line-holding stages of the periphery leaked about 0.75 uA at
       ff_hot, taking the macro to about 1.9 uA.
     - Standby limit at risk
     - Latches in place of flip-flops, hvt PMOS and long channels in every holding driver, a budget of
       array 1.0, control 0.25 and drivers 0.35 uA
     - standby i_standby_ua with each supply's share
     - Met (standby at ff_hot, 0.111 uA)
   * - 7
     - The flip-flops' clock energy came to about 1.8 pJ a cycle, so a read reached about 3.6 pJ.
     - Margin on read energy
     - Latches, with the D and M latches clocked only in write cycles
     - checker e_read_pj at tt
     - Met (checker at tt, 3.81 pJ)
   * - 8
     - Capture through a flip-flop and clock buffer took 1.2 ns at ss_cold, and the read path reached
       4.1 ns against a 3.5 ns target.
     - Margin on read access
     - Transparent-low latches move the decode into setup, and access starts at the RWL enable
     - checker t_access_ns at every corner
     - Met at ss_cold (checker, 2.96 ns); open at sf_cold (5.30 ns)
   * - 9
     - A whole-macro transient of about 4,300 devices costs near 19 CPU minutes a corner, and 100
       half-select runs at 2 minutes came to about 50 minutes of CI on 8 cores.
     - Over the 30-minute aim of CI
     - Runs budgeted in CPU minutes, the slice preset by .ic with node n set by real writes, a short slice
       clock, latches in place of flip-flops
     - .ci/run prints the CPU time of each configuration
     - Open: a whole-macro run takes 19 to 41 CPU minutes, and a whole signoff run took 321 CPU minutes and 74 minutes on 8 cores, over the 30-minute aim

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
     - Fixed (standby at ff_hot: zeros 0.070 and 0.111 uA, ones 0.052 and 0.079 uA, clock low and high)
   * - 11
     - Two address bits latched onto one decoder input make words 0 and 8 share a row. A write followed by
       a read of the same word passes, and so does the checkerboard.
     - A macro with 8 usable words passes every bench
     - The address bench reads all 16 words again after all 16 address-unique words are written
     - address (row address_bits)
     - Fixed (address at tt; tests/test_address.py shows the aliased read counted)
   * - 12
     - Measured from its level before the sequence, every cell of the written column ends a full swing away,
       and leaving those cells out hides the floating stored 0 under an open footer.
     - Half-select figure either fails a correct circuit or misses the worst cells
     - The reference of each cell is its level just before each write, and all 15 unaddressed cells of the
       written column are judged with the masked column
     - halfsel dv_max_mv (row half_select)
     - Fixed (halfsel; tests/test_halfsel.py)
