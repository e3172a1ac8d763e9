# prop_inj kick spread over the R and C corners

The first injector put a packet of one 1 um MIM unit on v_prop and let a res_high_po resistor (R_leak, about 4 kohm) pull v_prop back to vmid. Its kick is the packet times R_leak times K_prop, so it followed the product of the MIM and resistor corners. The loop bench's settling runs measured 0.047 ps at ff, 0.082 ps at tt and 0.173 ps at ss for the 0.1 ps setting. The 1 um unit alone moves by +31% and -25% between the cap corners, because the kit widens every MIM side by 0.055 to 0.245 um.

Fix: the resistor is replaced by a switched-capacitor leak. The node top is reset to vmid on ph1 and shared with v_prop on ph2, so every reference cycle it takes back the same fraction of v_prop - vmid. The packet reaches top through a divider of unit capacitors on a second node (pack, also reset on ph1). Every capacitor of the path is the same 1 um unit, so the kick is a ratio of unit counts and both MIM corner terms cancel. Only K_prop, the supply and the switch junctions remain.

The kick follows K_prop one to one. The leak was first sized at 20 units for the 21 MHz/V of the first core, at bank 2 and v_int 1.2 V. The committed re-centred core gives 19.3 MHz/V at tt, 20.1 at ss and 20.4 at ff (band 1, bank 3, v_int 0.95 V), and with the estimated wire on pack and top the leak went to 18 units to centre the corners on the setting.

| corner | K_prop (MHz/V) | kick, 0.1 ps setting | reference spur | run |
|---|---|---|---|---|
| tt | 19.3 | 0.099 ps | -96.5 dBc | `spur`, tt, schematic |
| ss | 20.1 | 0.102 ps | -90.4 dBc | `spur`, ss, schematic |
| ff | 20.4 | 0.107 ps | -93.8 dBc | `spur`, ff, schematic |

Note that v_prop now has no DC path. Every deck that holds prop_inj must set `.ic v(v_prop)` at the rest voltage, and the first reference cycles set the level of pack.
