* TSPC dividers and reference buffer
.include corner.spice
.include stdcells.spice
.include ../blocks/ref_buf.sp
.include ../blocks/tspc_div2.sp
.include ../blocks/tspc_div.sp
.param fin=1.875e9 modeset=1

* supply each block from its own source
vaux aux 0 {vdd}
vrb vdd_rb 0 {vdd}
vd2 vdd_d2 0 {vdd}
vdv vdd_div 0 {vdd}

* drive the pad from a 50 ohm generator
vgen gen 0 pulse(0 {vdd} 1n 150p 150p 3.05n 6.4n)
rgen gen pad 50
xpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
vsref pad ref_in 0

* buffer the reference and divide it for the logic
xrb ref_in ref ref_b vdd_rb 0 ref_buf
vsd2 ref ref_d2 0
xd2 ref_d2 clk_logic vdd_d2 0 tspc_div2

* load ref with the comparator, injector and flop clocks
xlref ref 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xlrefb ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xlclk clk_logic 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72

* make the half-rate clock with kit inverters and 5 fF of wire
vclk src 0 pulse(0 {vdd} 0 60p 60p {0.5/fin-60p} {1/fin})
xi1 src 0 0 aux aux s1 sky130_fd_sc_hd__inv_2
xi2 s1 0 0 aux aux s2 sky130_fd_sc_hd__inv_2
xwire s2 0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
vsense s2 div2 0

* set the modulus through a kit buffer
vmode mset 0 {vdd*modeset}
xbm mset 0 0 aux aux mode sky130_fd_sc_hd__buf_2

* divide with the comparator inputs as load
xdv div2 mode fb fb_b vdd_div 0 tspc_div
xlfb fb 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlfbb fb_b 0 sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09

.options method=trap

.control
* run at 1.875 GHz in divide-by-12, 200 steps a cycle
tran 1p 34n 0 2.5p
meas tran vsup avg v(vdd_div) from=0 to=34n
let vlo = 0.1*vsup
let vhi = 0.9*vsup
let vmid = 0.5*vsup
set vsup = "$&vsup"
set vlo = "$&vlo"
set vhi = "$&vhi"
set vmid = "$&vmid"

* time the ref and ref_b edges from 10% to 90%
let r1 = -1
let r2 = -1
let r3 = -1
let r4 = -1
let r5 = -1
let r6 = -1
let r7 = -1
let r8 = -1
meas tran r1 when v(ref)=$vlo rise=3
meas tran r2 when v(ref)=$vhi rise=1 td=r1
meas tran r3 when v(ref)=$vhi fall=3
meas tran r4 when v(ref)=$vlo fall=1 td=r3
meas tran r5 when v(ref_b)=$vlo rise=3
meas tran r6 when v(ref_b)=$vhi rise=1 td=r5
meas tran r7 when v(ref_b)=$vhi fall=3
meas tran r8 when v(ref_b)=$vlo fall=1 td=r7
let ok = (r1 gt 0)*(r2 gt 0)*(r3 gt 0)*(r4 gt 0)*(r5 gt 0)*(r6 gt 0)*(r7 gt 0)*(r8 gt 0)
if ok gt 0.5
  let ref_rise_ps = (r2 - r1)*1e12
  let ref_fall_ps = (r4 - r3)*1e12
  let ref_b_rise_ps = (r6 - r5)*1e12
  let ref_b_fall_ps = (r8 - r7)*1e12
  print ref_rise_ps ref_fall_ps ref_b_rise_ps ref_b_fall_ps
  let e12 = ref_rise_ps + (ref_fall_ps - ref_rise_ps)*(ref_fall_ps gt ref_rise_ps)
  let e34 = ref_b_rise_ps + (ref_b_fall_ps - ref_b_rise_ps)*(ref_b_fall_ps gt ref_b_rise_ps)
  let ref_edge_ps = e12 + (e34 - e12)*(e34 gt e12)
  print ref_edge_ps
else
  echo "ref_edge_ps = failed"
end

* compare ref and ref_b at mid-supply
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
let t5 = -1
meas tran t1 when v(ref)=$vmid rise=3
meas tran t2 when v(ref_b)=$vmid fall=3
meas tran t3 when v(ref)=$vmid fall=3
meas tran t4 when v(ref_b)=$vmid rise=3
meas tran t5 when v(ref_in)=$vmid rise=3
let ok = (t1 gt 0)*(t2 gt 0)*(t3 gt 0)*(t4 gt 0)*(t5 gt 0)
if ok gt 0.5
  let sr = abs(t2 - t1)
  let sf = abs(t4 - t3)
  let ref_skew_ps = (sr + (sf - sr)*(sf gt sr))*1e12
  let ref_duty_pct = 100*(t3 - t1)/6.4n
  let ref_delay_ps = (t1 - t5)*1e12
  print ref_skew_ps ref_duty_pct ref_delay_ps
else
  echo "ref_skew_ps = failed"
end

* check the logic clock period, duty, edge and delay from ref
let c1 = -1
let c2 = -1
let c3 = -1
let c4 = -1
let c5 = -1
let c6 = -1
meas tran c1 when v(clk_logic)=$vmid rise=1 td=10n
meas tran c2 when v(clk_logic)=$vmid fall=1 td=c1
meas tran c3 when v(clk_logic)=$vmid rise=2 td=10n
meas tran c4 when v(clk_logic)=$vlo rise=1 td=10n
meas tran c5 when v(clk_logic)=$vhi rise=1 td=c4
meas tran c6 when v(ref)=$vmid rise=1 td=9.6n
let ok = (c1 gt 0)*(c2 gt 0)*(c3 gt 0)*(c4 gt 0)*(c5 gt 0)*(c6 gt 0)
if ok gt 0.5
  let clk_logic_period_ns = (c3 - c1)*1e9
  let clk_logic_duty_pct = 100*(c2 - c1)/(c3 - c1)
  let clk_logic_rise_ps = (c5 - c4)*1e12
  let nref = floor((c1 - c6)/6.4n)
  let clk_logic_delay_ps = (c1 - c6 - nref*6.4n)*1e12
  print clk_logic_period_ns clk_logic_duty_pct clk_logic_rise_ps clk_logic_delay_ps
else
  echo "clk_logic_period_ns = failed"
end

* average the supply currents over four reference cycles
meas tran irb avg i(vrb) from=7.4n to=33n
meas tran id2 avg i(vd2) from=7.4n to=33n
let ref_buf_power_mw = -irb*$vsup*1e3
let tspc_div2_power_mw = -id2*$vsup*1e3
print ref_buf_power_mw tspc_div2_power_mw

* integrate the input charge over one rising reference edge
let a1 = -1
let a2 = -1
meas tran a1 when v(ref_in)=$vmid rise=3
meas tran a2 when v(ref)=$vmid rise=3
let ok = (a1 gt 0)*(a2 gt 0)
if ok gt 0.5
  let qa = a1 - 1.6n
  let qb = a1 + 1.6n
  meas tran qrb integ i(vsref) from=$&qa to=$&qb
  let qa = a2 - 1.6n
  let qb = a2 + 1.6n
  meas tran qd2 integ i(vsd2) from=$&qa to=$&qb
  let ref_in_cin_ff = qrb/$vsup*1e15
  let tspc_div2_cin_ff = qd2/$vsup*1e15
  print ref_in_cin_ff tspc_div2_cin_ff
else
  echo "ref_in_cin_ff = failed"
end

* check fb and fb_b at 1.875 GHz
let f1 = -1
let f2 = -1
let f3 = -1
let f4 = -1
let f5 = -1
let f6 = -1
let f7 = -1
let f8 = -1
let f9 = -1
meas tran f1 when v(fb)=$vmid rise=1 td=15n
meas tran f2 when v(fb)=$vmid fall=1 td=f1
meas tran f3 when v(fb)=$vmid rise=3 td=15n
meas tran f4 when v(fb_b)=$vmid fall=1 td=15n
meas tran f5 when v(fb_b)=$vmid rise=1 td=f1
meas tran f6 when v(fb)=$vlo rise=1 td=15n
meas tran f7 when v(fb)=$vhi rise=1 td=f6
meas tran f8 when v(div2)=$vlo rise=1 td=15n
meas tran f9 when v(div2)=$vhi rise=1 td=f8
let ok = (f1 gt 0)*(f2 gt 0)*(f3 gt 0)*(f4 gt 0)*(f5 gt 0)*(f6 gt 0)*(f7 gt 0)*(f8 gt 0)*(f9 gt 0)
if ok gt 0.5
  let fb_ratio_mode1 = (f3 - f1)*1.875e9/2
  let fb_duty_pct = 200*(f2 - f1)/(f3 - f1)
  let k1 = abs(f4 - f1)
  let k2 = abs(f5 - f2)
  let fb_skew_ps = (k1 + (k2 - k1)*(k2 gt k1))*1e12
  let fb_rise_ps = (f7 - f6)*1e12
  let div2_rise_ps = (f9 - f8)*1e12
  print fb_ratio_mode1 fb_duty_pct fb_skew_ps fb_rise_ps div2_rise_ps
  meas tran idv avg i(vdv) from=f1 to=f3
  let tspc_div_power_mw = -idv*$vsup*1e3
  print tspc_div_power_mw
else
  echo "fb_skew_ps = failed"
  echo "tspc_div_power_mw = failed"
end

* integrate the div2 input charge over one rising edge
let d1 = -1
meas tran d1 when v(div2)=$vmid rise=1 td=20n
if d1 gt 0
  let qa = d1 - 0.25/1.875e9
  let qb = d1 + 0.25/1.875e9
  meas tran qin integ i(vsense) from=$&qa to=$&qb
  let div2_cin_ff = qin/$vsup*1e15
  print div2_cin_ff
else
  echo "div2_cin_ff = failed"
end

* sweep the input across both bands in each mode
* The first point is slow enough that the delay is below one period, and each
* later point takes the div2 edge that lies nearest the previous delay.
set okall = 1
foreach m 0 1
  alterparam modeset = $m
  let nmod = 10 + 2*$m
  set nmod = "$&nmod"
  set dprev = -1
  set dsum = 0
  set dmin = 1e6
  set dmax = 0
  set npts = 0
  foreach f 1.2e9 1.5625e9 2.05e9
    alterparam fin = $f
    reset
    let tstop = 1.5n + (6 + 2*$nmod)/$f + 0.2n
    let tmax = 1/$f/200
    set tstop = "$&tstop"
    set tmax = "$&tmax"
    tran 1p $tstop 0 $tmax

    * count fb and fb_b rises over two expected periods
    let tper = 1/$f
    let ta = 1.5n + 6*tper
    let tb = ta + 2*$nmod*tper
    let hi = v(fb) gt $vmid
    let hib = v(fb_b) gt $vmid
    let n = length(hi)
    let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
    let upb = (hib[1,n-1] - hib[0,n-2]) gt 0.5
    let tt = time[1,n-1]
    let inwin = (tt gt ta)*(tt le tb)
    let nrise = mean(up*inwin)*(n-1)
    let nriseb = mean(upb*inwin)*(n-1)
    let good = (abs(nrise - 2) lt 0.5)*(abs(nriseb - 2) lt 0.5)
    let g1 = -1
    let g2 = -1
    let g3 = -1
    let g4 = -1
    if good gt 0.5
      meas tran g1 when v(fb)=$vmid rise=1 td=$&ta
      meas tran g3 when v(fb)=$vmid rise=2 td=$&ta
      meas tran g2 when v(fb)=$vmid fall=1 td=g1
      meas tran g4 when v(div2)=$vmid rise=1 td=$&ta
      let good = good*(g1 gt 0)*(g2 gt 0)*(g3 gt 0)*(g4 gt 0)
      let ratio = (g3 - g1)/tper
      if abs(ratio - $nmod) gt 0.02
        let good = 0
      end
    end
    if good lt 0.5
      echo "mode $m fin $f does not divide by $nmod"
      set okall = 0
    else
      * unwrap the delay from the causing div2 rise to the fb rise and fall
      let rawr = (g1 - g4)*1e12
      let rawf = (g2 - g4)*1e12
      let tps = tper*1e12
      if $dprev lt 0
        let dr = rawr - tps*floor(rawr/tps)
      else
        let dr = rawr - tps*floor((rawr - $dprev)/tps + 0.5)
      end
      let df = rawf - tps*floor((rawf - dr)/tps + 0.5)
      let dmean = (dr + df)/2
      set dprev = "$&dr"
      echo "mode $m fin $f ratio $&ratio delay rise $&dr fall $&df ps"

      * keep the mean, lowest and highest delay
      let s = $dsum + dmean
      set dsum = "$&s"
      let s = $dmin + (dmean - $dmin)*(dmean lt $dmin)
      set dmin = "$&s"
      let s = $dmax + (dmean - $dmax)*(dmean gt $dmax)
      set dmax = "$&s"
      let s = $npts + 1
      set npts = "$&s"
    end
  end
  if $npts gt 2
    let davg = $dsum/$npts
    let dspread = $dmax - $dmin
    set davg$m = "$&davg"
    set dspread$m = "$&dspread"
  else
    set davg$m = failed
    set dspread$m = failed
  end
end
echo "fb_delay_mode0_ps = $davg0"
echo "fb_delay_mode1_ps = $davg1"
echo "fb_delay_spread_mode0_ps = $dspread0"
echo "fb_delay_spread_mode1_ps = $dspread1"
echo "sweep_divides = $okall"

* search for the highest input that still divides, 50 steps a cycle
foreach m 0 1
  alterparam modeset = $m
  let nmod = 10 + 2*$m
  set nmod = "$&nmod"
  set flo = 2.05e9
  set fhi = 8.05e9
  set failed = 0
  repeat 6
    let fmid = ($flo + $fhi)/2
    set fmid = "$&fmid"
    alterparam fin = $fmid
    reset
    let tstop = 1.5n + (6 + 2*$nmod)/$fmid + 0.2n
    let tmax = 1/$fmid/50
    set tstop = "$&tstop"
    set tmax = "$&tmax"
    tran 1p $tstop 0 $tmax

    * count and time fb as in the sweep
    let tper = 1/$fmid
    let ta = 1.5n + 6*tper
    let tb = ta + 2*$nmod*tper
    let hi = v(fb) gt $vmid
    let hib = v(fb_b) gt $vmid
    let n = length(hi)
    let up = (hi[1,n-1] - hi[0,n-2]) gt 0.5
    let upb = (hib[1,n-1] - hib[0,n-2]) gt 0.5
    let tt = time[1,n-1]
    let inwin = (tt gt ta)*(tt le tb)
    let nrise = mean(up*inwin)*(n-1)
    let nriseb = mean(upb*inwin)*(n-1)
    let good = (abs(nrise - 2) lt 0.5)*(abs(nriseb - 2) lt 0.5)
    let g1 = -1
    let g3 = -1
    if good gt 0.5
      meas tran g1 when v(fb)=$vmid rise=1 td=$&ta
      meas tran g3 when v(fb)=$vmid rise=2 td=$&ta
      let good = good*(g1 gt 0)*(g3 gt 0)
      let ratio = (g3 - g1)/tper
      if abs(ratio - $nmod) gt 0.02
        let good = 0
      end
    end
    echo "mode $m fin $fmid divides $&good"
    if good gt 0.5
      set flo = $fmid
    else
      set fhi = $fmid
      set failed = 1
    end
  end
  if $failed eq 0
    echo "note: mode $m still divides at the top of the search"
  end
  let fmax = $flo/1e9
  set fmax$m = "$&fmax"
end
if $okall eq 0
  echo "fmax_mode0_ghz = failed"
  echo "fmax_mode1_ghz = failed"
else
  echo "fmax_mode0_ghz = $fmax0"
  echo "fmax_mode1_ghz = $fmax1"
end
.endc
.end
