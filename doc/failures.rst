.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met while building Invicol
.. ----------------------------------------------------------------------------

=========================
Invicol design failures
=========================

Each entry is a failure seen in simulation while the first cut was built,
with its cause and the fix now in the design. The bench and corner that
showed it are named.

1 Sample-and-hold and buffers
=============================

1.1 Hold nodes with no operating point
--------------------------------------

The ``hold`` bench reported a droop of -0.27 mV at tt, with the hold nodes
floating at the start. Both sample clocks started low, so the hold nodes had
no DC path and the operating point left them anywhere. The bench now starts
with both samples closed.

1.2 Follower offset above budget
--------------------------------

With 120u/0.5u followers in six fingers, the ``hold`` bench gave 2.07 mV
sigma over 30 samples at tt against the 1.2 mV budget. The kit's length
mismatch term does not scale with area, so it dominates at L = 0.5 um, and
even finger counts gave about 1.6 times the spread of odd ones in the kit's
mismatch model for reasons not found. The followers are now 200u/1u in five
fingers, giving 0.93 mV sigma.

1.3 Hold droop from the PMOS switch
-----------------------------------

At ff, 105 C and 3.6 V a 2 um PMOS hold switch drooped 1.0 mV in 50 us at the
0.40 V level. Gate-induced drain leakage put about 19 pA into the hold node
and scales with width. The PMOS half of each transmission gate is now 0.3 um,
the kit's narrowest, giving 0.15 mV. It only has to carry the top of the
range, where it is 25 kohm at ss 105 C.

1.4 Follower load in triode
---------------------------

A 30u/1u follower needed so much source-gate voltage at 3.0 V that its
current-source load fell into triode, and the follower gain at the top of the
range was 0.80 at tt. The wider 200u/1u device works at a lower overdrive,
leaving 0.29 V across the load at ss -40 C with 1.85 V in.

1.5 Follower gain measured as a point derivative
------------------------------------------------

A mismatch sample of the ``hold`` bench failed on a division by zero where
the input sat flat. The gain is now a secant over 100 mV.
