# Varactor well did not enclose the gate contacts

The kit's varactor generator puts the poly contacts of each gate just outside the finger's n-well, so Magic reported varac.5 (n-well overlap of varactor poly under 0.15 um) twice on every finger. The well is now painted 0.15 um past the poly at both ends of each finger. The generator's guard ring had to go, because its p-tap would then sit 0.07 um from the grown well. The rows are 4.6 um apart, so the grown wells of neighbouring rows keep the 1.27 um well spacing. The generator also left the bottom gate pads as metal1 islands below the minimum area. Each gate is now contacted at its top end only, which removes those pads and about 0.1 fF of wiring per finger from the group node.
