Deck time-outs shorter than the bench's limit
=============================================

A whole signoff run on a clean clone of commit 84d3fab, on a machine that also ran four other
ngspice jobs, failed the ring bench at tt, ss and ff and the model bench at tt and ss. The benches
did not reach signoff's own limits (45 and 60 minutes then). Each failed on a time-out of its own:
the ring bench gave its band sweep 25 minutes and the model bench gave its band sweep 20, and under
that load one deck took longer.

The time-out that matters is the bench's, which signoff applies and which is set at three times
the bench's measured time or more. A deck time-out inside the script only repeats it, and more
tightly. Every deck now runs under one backstop of 180 minutes, above every bench's limit, so
signoff's limit decides. The bench limits of ring, model, loop, inlock, pump, drift, lanes and
spacing were raised for a machine loaded to one and a half jobs a core.

Run: .ci/run on a clean clone of commit 84d3fab, stopped once the ring and model benches had
failed (schematic).
