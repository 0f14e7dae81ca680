Stage: keeper holding x against the stack
=========================================

The first stage was a single C-element (3-high stacks with set and reset breaks, internal node x)
followed by a starved output inverter. Its static keeper used minimum devices. In the ring at tt,
band 3 and vctrl 0.85 V it ran at 275 MHz, about a third of the plan.

The slow input ramps were the cause. While f crossed mid-rail the keeper path through the f-gated
PMOS was still on and held x against the 3-high NMOS stack, so x only fell when f reached 1.2 to
1.5 V. The stage delay then included most of the previous stage's ramp.

The keeper was first weakened with a long always-on device in series, and in the final stage it
sits on c as a current-limited inverter pair with 4 um devices, so it never meets a stack.

Run: ring band deck (scratch copy of the first netlist), tt, band 3, vctrl 0.85 V.
