# Tank trunk did not reach the capacitor top plates

The first layout dropped via4 from the metal5 tank trunk straight onto the metal4 top plate of each bank and coupling capacitor. The plate is covered by the generator's capacitor contacts, and Magic does not allow via4 to overlap them, so after flattening the seven top plates of each tank side were left off the tank net and LVS reported them as separate nets. The trunk now meets a metal4 tab drawn from the edge of each plate, with the via beside the capacitor.
