* model bench: input noise of the reference buffer and the divider's clock buffer
* block_noise.inc holds .temp

.include corner.inc
.include block_noise.inc
.csparam supply={vdd}

.param period=6.4n edge=150p

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference from 50 ohm and a pad into ref_buf, loaded as in the loop
Vreference ref_source 0 DC 0 AC 1 PULSE(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Rreference ref_source ref_in 50
Cpad ref_in 0 300f
Xref_buf ref_in ref ref_b vdd vss ref_buf
Cw_ref ref 0 25f
Cw_ref_b ref_b 0 10f
Xlogic_clock ref clk_logic vdd vss tspc_div2
Xref_load ref fb_level fb_b_level dec dec_b vdd vss bbpd
Vfb_level fb_level 0 0
Vfb_b_level fb_b_level 0 {vdd}

* divider clock buffer from a mid-level input
Vdivider div2 0 DC {vdd/2} AC 1
Xdivider div2 vdd fb_d fb_b_d vdd vss tspc_div
Cw_fb_d fb_d 0 15f
Cw_fb_b_d fb_b_d 0 15f

.options sparse

.control
* input levels at which ref and the divider clock cross mid-supply
let half = supply/2
dc Vreference 0.8 1.0 10m
meas dc ref_trip when v(ref)=$&half cross=1
set ref_level = "$&ref_trip"
dc Vdivider 0.8 1.0 10m
meas dc clock_trip when v(xdivider.ck)=$&half cross=1
set clock_level = "$&clock_trip"
alter Vreference dc = $ref_level
alter Vdivider dc = $clock_level

* input-referred spectra at the crossings
noise v(ref) Vreference dec 5 1k 30g
setplot previous
wrdata noise_ref.txt inoise_spectrum
setplot const
noise v(xdivider.ck) Vdivider dec 5 1k 30g
setplot previous
wrdata noise_divider.txt inoise_spectrum
setplot const

* slew of the pad at its crossing
tran 2p 9n 0 5p
let slope = deriv(v(ref_in))
meas tran pad_slew find slope when v(ref_in)=$&half rise=2
.endc
.end
