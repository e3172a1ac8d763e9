* model bench: proportional kick and noise into the oscillator's control network
* prop.inc holds the kick bits (kick1, kick0), the first reference edge (first), the cycles each
* decision is held (hold), tank, v_int and .temp; control_load.inc holds the varactor network of qvco_core

.include corner.inc
.include control_load.inc
.include prop.inc

.param period=6.4n edge=150p
.csparam stop={first+2*hold*period}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vtank tank 0 {tank}
Vint v_int 0 {v_int}

* reference from 50 ohm and a pad
Vreference ref_source 0 PULSE(0 {vdd} {first-edge/2} {edge} {edge} {period/2-edge} {period})
Rreference ref_source ref_in 50
Cpad ref_in 0 300f
Xref_buf ref_in ref ref_b vdd vss ref_buf
Cw_ref ref 0 25f
Cw_ref_b ref_b 0 10f
Xbias vbn vbp vmid vdd vss bias
Cw_vmid vmid 0 15f

* decisions from 500 ohm, moving 60 ps after the reference edge: early (1) for hold cycles, then late (0)
Vdec dec_source 0 AC 1 PWL(0 0 {first+60p} 0 {first+110p} {vdd} {first+hold*period+60p} {vdd}
+ {first+hold*period+110p} 0)
Vdec_b dec_b_source 0 PWL(0 {vdd} {first+60p} {vdd} {first+110p} 0 {first+hold*period+60p} 0
+ {first+hold*period+110p} {vdd})
Rdec dec_source dec 500
Rdec_b dec_b_source dec_b 500
Cw_dec dec 0 10f
Cw_dec_b dec_b 0 8f

* injector into its varactor load
Vkick1 kick1 0 {kick1*vdd}
Vkick0 kick0 0 {kick0*vdd}
Xinjector dec dec_b ref ref_b kick1 kick0 vmid v_prop vdd vss prop_inj
Xload v_int v_prop tank vdd vss control_load
Cw_v_prop v_prop 0 20f

* the switched leak gives v_prop no DC path, so it starts at the rest level
.ic v(v_prop)={vdd/2}
.options method=trap sparse

.control
* noise on v_prop at rest, decision low
op
noise v(v_prop) Vdec dec 5 1k 1g
setplot previous
wrdata prop_noise.txt onoise_spectrum
setplot const

* v_prop and its rest through both runs of decisions
tran 5p $&stop 0 100p
wrdata prop_wave.txt v(v_prop) v(vmid)
.endc
.end
