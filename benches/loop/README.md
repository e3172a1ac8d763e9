# Loop bench decks

These decks make up the `loop` bench, which `benches/loop.py` runs at one corner. Every deck reads its inputs from `params.sp`: the corner's model header and netlist, the top-level files, and `.param` lines for the supply, the control voltages, the preset codes and the run length. The decks with the logic also read `logic.vvp` (pll_ctrl compiled by Icarus with the preset state) and `host.txt` (the register writes).

The bench runs each deck in a folder of its own under `$SIGNOFF_DIR`, where it leaves the deck, its `params.sp` and the other inputs. To run one again by hand, change to that folder and run `ngspice -b DECK.sp`.

| Deck | Run |
|---|---|
| `tuning.sp` | loaded oscillator at one v_int and v_prop, without the divider chain |
| `oscillator.sp` | the same with the feedback divider, for the knock of the core's slow nodes at start, the lock point and the fb timing |
| `dac.sp` | DAC output and inner nodes over a sweep of codes |
| `dac_pole.sp` | DAC filter step into the varactor load |
| `dac_mean.sp` | DAC under the modulator at the preset code, with the logic at gain 0 |
| `detector.sp` | detector decision for one fb delay |
| `prop_rest.sp` | detector and proportional injector with fb alternating about the lock point, for the rest level of v_prop |
| `settling.sp` | settling run, behavioural oscillator and dividers, every other block on transistors |
| `transistor.sp` | whole loop on transistors (the probe, the ten-cycle run, its twin and the full settling run) |
