End-band recount dragged C1 to the far end
==========================================

What was seen
-------------

The logic bench failed three scaled cold starts at ss, N = 8, with the ring fit at 94, 95 and
96 %. They reached the lock definition at 8.16, 8.32 and 8.41 us against 8 us. The search took
its usual 232 cycles and chose band 0, which ran 5.7 to 8.0 % fast at vmid. The loop closed
4.26 to 4.29 us after enable and then took 3.9 to 4.1 us to pull in, where the cold case at ss,
N = 8 (band 1, 3.5 % slow at vmid) closed at 3.42 us and pulled in within 2.13 us. In a by-hand
trace of the plant's phase error in the 94 % case (commit 7464d79) the loop slipped cycles for
about 1.7 us and then decayed from about 4.8 ns with a time constant of about 0.5 us.

Cause
-----

Every search that ended at band 0 or 7 recounted that band with vctrl preset to its end level.
For a band that is fast enough at vmid, the target lies between vmid and vlo, so a count at vhi
can only come farther and the loop then closed from vmid. The recount and its handshake hold
vhi for about 78 cycles, and the preset drives vctrl while C1 follows through R (R C1 is 0.59 us
in the ss fit). By that time constant C1 reached about 1.11 V, and the eight cycles back at vmid
moved vctrl but left C1 near 1.08 V. The loop therefore pulled in from there to a lock point of
0.74 to 0.76 V, and the recount also cost about 0.85 us of its own.

The band search's counts and handshakes were not the cause. Each probe's window is at the
length that its count resolution needs (Control logic, Start-up), and the handshakes take about
24 of the 232 cycles.

Fix
---

The sequencer recounts an end band only when its count at vmid puts the target beyond it (band 0
below the window, band 7 above it). Otherwise it closes from vmid at once. Calibration failure,
the recount where it is needed and the choice of the level to close from are unchanged, and
blocks.start_preset, which picks the settling run's start, gives the same level as before in
every case.

A recount that is needed still leaves C1 most of the way to the end level, whichever level the
loop closes from. Those cold starts (ff, N = 5 and 6, and the scaled cases at ff, N = 5) close at
4.15 to 4.26 us and lock by 6.14 us. The bench's scaled cases do not reach band 0 slow at vmid
at ss. By-hand runs of a scratch cocotb case outside the project (the scaled case's sequence) on
commit bc16c55 at ss, N = 8 with the fit at 80.5 to 88.2 %, where band 0 is recounted at vhi,
locked at 5.87 to 7.22 us. The slowest were 80.5 % (7.22 us), with the lock point near the top of
the control range, and 88.2 % (6.98 us), with the lock point just above vmid and C1 left near
1.1 V by the recount.

Runs
----

Logic bench (``python -m phasering.benches.logic``, model as plant, fits of tests/cases):

- commit 7464d79: 706 checks, 3 failed (the cases above), worst cold case 6.95 us (tt, N = 5,
  band 7 recounted at vlo although 1.6 % slow at vmid)
- commit e08ee20: 706 checks, none failed, worst cold case 6.14 us (ff, N = 6), scaled cases
  at ss, N = 8 from 90 to 96 % at 5.44 to 6.07 us

The figures of every case are in the Results of the control logic notes.
