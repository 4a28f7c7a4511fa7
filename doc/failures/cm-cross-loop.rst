Common-mode loop through gm12 and gm21
======================================

Each cell has an inverting residual common-mode transconductance. Through gm21 (X1 to X2) and gm12
(X2 to X1) the two inverting gains form a positive loop, so the two common-mode loops are coupled.
The first CMFB had too little conductance on X1 and the pair settled off target.

We raised the fast-path current of the CMFB (four times its side current into vcmfb) and split the
fold source 50/50 between a fixed and a controlled half, so the controlled conductance exceeds the
cross-coupling. The coupling still shows in the cmfb bench: opened at vcm1, X1's loop gain is
negative at DC because the opened loop carries the unstable cross-loop pole, so the bench leaves that
margin undecided and the row stays pending.
