# Finger metal loaded the drain and winding switch nets

The first matched layout used the generator's metal1 over the full height of every diffusion column. Extraction then gave 25 fF between drain and source of each pair transistor and 49 fF between the two ends of each winding switch, against the 20 fF and 5 fF per net that the estimate before drawing allowed. The facing metal length is twice the transistor width whatever the finger count, so folding the devices differently would not help. The transistors are now placed without the generator's column metal, and each column gets metal1 and its contacts only under the bus of its own terminal. This brought the pair to 11.4 fF and the winding switch to 21.8 fF at unchanged DRC and LVS. The drain nets still carry more than the estimate, mainly because Magic counts the metal4 contact of each MIM top plate over the metal3 bottom plate (22 fF on a 15.64 um capacitor) and the top plates see the substrate.
