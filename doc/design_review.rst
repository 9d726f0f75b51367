Design review
=============

The review's findings are listed with the part whose test covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test and state
   * - 1
     - EH.GS could not pair complement nodes of copy A with those of copy B, so two copies flipped by one strike passed.
     - serious
     - A group is a list of members and only nets of different members are paired, with one member per copy derived from ``copies``.
     - EH.GS case layouts and the clean DMR and TMR cells, with the EH.GS deck and the DMR cell. Open.
   * - 2
     - A strike 0.30 ns after a data edge at the slow corner closed the DMR latch on the old value and counted as a quiet error.
     - serious
     - The quiet part starts 1.0 ns after the edge and the bench stops if the fault-free cell settles later.
     - Slow-corner strike case and ``dmr_quiet_errors`` at both corners, with the upset benches and the DMR bench. Open.
   * - 3
     - The benches and the characteriser needed about 6 hours on 2 cores.
     - serious
     - One deck holds an instance per strike or table point and every stage is budgeted in device-nanoseconds.
     - Budget unit test and a 2-core ``.ci/run`` within 60 minutes, with the characteriser and CI budget. Open.
   * - 4
     - The DMR cell built from kit-style blocks came to 147 to 156 um2 against its 140 um2 goal.
     - serious
     - The cell follows the thesis's circuit with at most 72 transistors and may leave series nodes uncontacted.
     - Stick width unit test and the ``goals`` check, with the DMR cell. Open.
   * - 5
     - The DICE latch was judged while transparent, so even a plain latch passed.
     - serious
     - A latch is struck only while it holds and judged 100 ps before it opens.
     - Unhardened latch case against the DICE latch, with the upset benches. Open.
   * - 6
     - The EH.PIN verdict depended on where the cell met the Metal2 track grid.
     - serious
     - EH.PIN judges every placement class and our pins are wide enough for all of them.
     - Narrow pin case, every Esthold cell and the kit's inverter count, with the EH.PIN deck. Open.
   * - 7
     - EH.GR flagged correct PMOS diffusion near the VDD tap strip because the ring was grown and not shrunk.
     - minor
     - The tap region is closed before its holes are taken.
     - Gap and spacing cases, with the EH.GR deck. Open.
   * - 8
     - One fault entry could not fail both ``dmr_quiet_errors`` and ``dmr_margin``.
     - minor
     - The delay cut is two named fault entries with the same patch.
     - ``signoff run --only faults`` with both entries caught, with the delay-cut faults. Open.
   * - 9
     - Q could glitch when the DMR latch reopened after a recovered upset.
     - minor
     - The thesis's enable is kept and the bench reports ``recovery_glitch_ps``, with any glitch on the miss list.
     - Strike on copy A's slave with D unchanged at both corners, with the DMR bench. Open.
   * - 10
     - The critical-charge search printed numbers for nets that never flipped or were never written.
     - minor
     - Both ends run first, a lost fault-free value stops the bench and an unflipped net reads above 200 fC.
     - Never-flipping net case and a fault patch without the write cycle, with the upset benches. Open.
