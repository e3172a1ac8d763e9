# Ground spine too close to the gate capacitor

The metal3 ground spine of the bank started on the ground rail 0.9 um above the bottom plate of the gate capacitor. The KLayout deck asks for 1.2 um from a MIM bottom plate to other metal3 (capm.2b_a) and Magic for 1.34 um from the capacitor (capm.11). The spine now starts 1.3 um above the plate, with its via2 still on the ground rail.
