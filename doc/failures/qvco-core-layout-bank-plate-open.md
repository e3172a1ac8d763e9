# Smallest bank capacitor left open

The switch drain of each bank bit reached its capacitor through a metal3 bar at the height of the drain bus. The 33 fF capacitor of bit 0 is only 4.3 um tall and ends below that bus, so its bottom plate stayed open and LVS reported x0 on all four sides as unmatched. The metal3 bar now runs down to the bottom edge of the capacitor for every bit.
