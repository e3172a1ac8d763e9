* Detector, retimer and injector testbench
.include corner.spice
.include stdcells.spice
.include ../blocks/bbpd.sp
.include ../blocks/retime.sp
.include ../blocks/prop_inj.sp
.options method=trap noinit

* set the stimulus timing at the sources
.param per=6.4n hp=3.2n tr=50p t1=3.5n t2={t1+per}
.param off=30p poff=-500p a1=1 a2=0 vtie=0 pper=7.2n off2=3.4n dclk=200p
.param k0={vsup} k1=0 mdel=30p

* drive clocks through kit inverters
.subckt drvinv in out vdd vss wn=1 wp=2
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends drvinv
.subckt drv2 in out vdd vss wn=1.26 wp=2.52 wn1=0.42 wp1=0.84
X1 in mid vdd vss drvinv wn={wn1} wp={wp1}
X2 mid out vdd vss drvinv wn={wn} wp={wp}
.ends drv2

* supply each block separately to read its current
vdd vdd 0 {vsup}
vddpd vdd_pd 0 {vsup}
vddrt vdd_rt 0 {vsup}
vddpi vdd_pi 0 {vsup}

* Drive ref and ref_b with 50 ps edges. ref starts high so that the first
* rising edge (t1) follows a full reset phase.
vref ref_src 0 pulse({vsup} 0 {t1-hp-tr/2} {tr} {tr} {hp-tr} {per})
vrefb refb_src 0 pulse(0 {vsup} {t1-hp-tr/2} {tr} {tr} {hp-tr} {per})
rref ref_src ref_in 50
rrefb refb_src refb_in 50
xdref ref_in ref vdd 0 drv2 wn=3 wp=6 wn1=1 wp1=2
xdrefb refb_in ref_b vdd 0 drv2 wn=3 wp=6 wn1=1 wp1=2
xdiv2load ref div2_in vdd 0 drvinv wn=0.84 wp=1.68
cref ref 0 10f $ wire
crefb ref_b 0 10f $ wire

* Drive fb and fb_b with the divider's own output inverter (1 um and 2 um).
* Cycle 1 sets the previous decision (poff) and later cycles repeat the test
* offset (off). A second source adds a slow pattern, and vtie holds both
* drivers at one input level for an exact tie.
vfb fb_src fb_pat pwl(0 0 {t1+poff-tr/2} 0 {t1+poff+tr/2} {a1*vsup} {t1+poff+hp-tr/2} {a1*vsup} {t1+poff+hp+tr/2} 0
+ {t2-1.6n} 0 {t2+off-tr/2} 0 {t2+off+tr/2} {a1*vsup} {t2+off+hp-tr/2} {a1*vsup} {t2+off+hp+tr/2} 0 {t2+4.8n} 0) r={t2-1.6n}
vfbb fbb_src fbb_pat pwl(0 {a1*vsup} {t1+poff-tr/2} {a1*vsup} {t1+poff+tr/2} 0 {t1+poff+hp-tr/2} 0 {t1+poff+hp+tr/2} {a1*vsup}
+ {t2-1.6n} {a1*vsup} {t2+off-tr/2} {a1*vsup} {t2+off+tr/2} 0 {t2+off+hp-tr/2} 0 {t2+off+hp+tr/2} {a1*vsup} {t2+4.8n} {a1*vsup}) r={t2-1.6n}
vfbp fb_pat fb_tie pulse(0 {a2*vsup} {t1+off2-tr/2} {tr} {tr} {pper/2-tr} {pper})
vfbbp fbb_pat fb_tie pulse({a2*vsup} 0 {t1+off2-tr/2} {tr} {tr} {pper/2-tr} {pper})
vtie fb_tie 0 {vtie}
rfb fb_src fb_in 50
rfbb fbb_src fbb_in 50
xdfb fb_in fb_drv vdd 0 drv2 wn=1 wp=2
xdfbb fbb_in fbb_drv vdd 0 drv2 wn=1 wp=2
cfb fb_drv 0 5f $ wire
cfbb fbb_drv 0 5f $ wire
vsfb fb_drv fb 0
vsfbb fbb_drv fb_b 0

* raise clk_logic dclk after every second ref edge
vclk clk_src 0 pulse(0 {vsup} {t1+dclk-tr/2} {tr} {tr} {per-tr} {2*per})
rclk clk_src clk_in 50
xdclk clk_in clk_logic vdd 0 drv2 wn=1.26 wp=2.52

* place the blocks under test
xbbpd ref fb fb_b dec dec_b vdd_pd 0 bbpd
cdec dec 0 5f $ wire
cdecb dec_b 0 5f $ wire
xretime dec ref clk_logic dec_pair1 dec_pair0 vdd_rt 0 retime
xprop dec dec_b ref ref_b kick1 kick0 vmid v_prop vdd_pi 0 prop_inj

* load the pair with the logic flops
xff1 clk_logic dec_pair1 0 0 vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
xff0 clk_logic dec_pair0 0 0 vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
cpair1 dec_pair1 0 10f $ wire
cpair0 dec_pair0 0 10f $ wire

* select the kick through kit buffers
vkick0 kick0_src 0 {k0}
vkick1 kick1_src 0 {k1}
xbuf0 kick0_src 0 0 vdd vdd kick0 sky130_fd_sc_hd__buf_2
xbuf1 kick1_src 0 0 vdd vdd kick1 sky130_fd_sc_hd__buf_2

* load v_prop with the oscillator's proportional feed, copied from qvco_core
vtank tank 0 1.2
xrpi v_prop vp_i 0 sky130_fd_pr__res_high_po_0p35 l=10
xvpip tank vp_i 0 sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2
xvpin tank vp_i 0 sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2
xrpq v_prop vp_q 0 sky130_fd_pr__res_high_po_0p35 l=10
xvpqp tank vp_q 0 sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2
xvpqn tank vp_q 0 sky130_fd_pr__cap_var_lvt w=1.5 l=0.25 vm=2
cvprop v_prop 0 20f $ wire
vmid0 vmid_src 0 {vsup/2}
rmid vmid_src vmid 5k

* drive a second flop pair for metastability, data mdel after the first ref fall
xdrefm ref_in ref_m vdd 0 drv2 wn=3 wp=6 wn1=1 wp1=2
vdm dm_src 0 pwl(0 0 {t1-hp+mdel-tr/2} 0 {t1-hp+mdel+tr/2} {vsup})
rdm dm_src dm_in 50
xddm dm_in dm vdd 0 drv2 wn=1.5 wp=3
xretm dm ref_m 0 mq1 mq0 vdd 0 retime
cmq1 mq1 0 15f
cmq0 mq0 0 15f

* start latches in a known state
.ic v(xbbpd.outn)={vsup} v(xbbpd.outp)=0 v(dec)=0 v(dec_b)={vsup} v(xprop.dl)=0 v(xprop.dl_b)={vsup} v(xprop.sel)=0 v(xprop.sel_b)={vsup}
* v_prop has no DC path, since its leak is switched
.ic v(v_prop)={vsup/2}
.nodeset v(vmid)={vsup/2}
.csparam vsup={vsup}

.control
set vs = "$&vsup"
set failcount = 0
set t1 = 3.5e-9
set per = 6.4e-9
echo bench: supply $vs V

* Find the detector balance point by bisection on the outcome at the ref
* edge t1, with fb periodic at the same source offset. The bracket moves
* by 16 ps until its ends decide differently. Bisection is used because
* the split time grows as the log of the offset, which stalled a weighted
* secant search on one side of the bracket at slow and cold.
echo bench: balance point search
set olo = 48e-12
set ohi = 64e-12
set slo = 0
set shi = 0
set found = 0
let it = 0
while it < 16
  if $slo = 0
    set ot = $olo
  else
    if $shi = 0
      set ot = $ohi
    else
      let otn = ($olo + $ohi)/2
      set ot = "$&otn"
    end
  end
  alterparam off = $ot
  alterparam poff = $ot
  reset
  tran 1p 4.3n 0 5p
  let tref = 1e99
  meas tran tref when v(ref)=0.9 rise=1
  let dreg = v(xbbpd.outn) - v(xbbpd.outp)
  let dabs = abs(dreg)
  let tlate = tref + 0.55n
  let dlate = 1e99
  let tsplit = 1e99
  meas tran dlate find dreg at=$&tlate
  meas tran tsplit when dabs=1.2 cross=last
  if dlate > 1e98 or tref > 1e98
    echo FAIL balance search measure
    let nf = $failcount + 1
    set failcount = "$&nf"
    break
  end
  let outcome = 2*(dlate gt 0) - 1
  let tsplit_ps = (tsplit - tref)*1e12
  if tsplit > 1e98
    echo bench: offset $ot comparator not split by the end of the run, outcome $&outcome
  else
    echo bench: offset $ot comparator split $&tsplit_ps ps, outcome $&outcome
  end

* move the bracket down or up, then halve it
  if $slo = 0
    if outcome > 0
      set ohi = $olo
      set shi = 1
      let w = $olo - 16e-12
      set olo = "$&w"
    else
      set slo = -1
    end
  else
    if $shi = 0
      if outcome < 0
        set olo = $ohi
        let w = $ohi + 16e-12
        set ohi = "$&w"
      else
        set shi = 1
      end
    else
      if outcome < 0
        set olo = $ot
      else
        set ohi = $ot
      end
    end
  end
  if $slo <> 0 and $shi <> 0 and $ohi - $olo < 0.1e-12
    set found = 1
    break
  end
  let it = it + 1
end
if $found = 0
  echo FAIL balance point not found within 0.1 ps
  let nf = $failcount + 1
  set failcount = "$&nf"
end
let omid = ($olo + $ohi)/2
set otie = "$&omid"
echo bench: balance point at the source $otie s, bracket $olo to $ohi s

* Decide 1, 3 and 6 ps either side of the balance point, each time after
* a cycle 5 ps on the other side, so that dec must change.
echo bench: decisions 1, 3 and 6 ps from the balance point
foreach step 1 -1 3 -3 6 -6
  let ostep = $otie + 1e-12*($step)
  let oprev = $otie - 5e-12*($step)/abs($step)
  alterparam poff = $&oprev
  alterparam off = $&ostep
  reset
  tran 1p 13.3n 0 5p
  let tref = 1e99
  let tfb = 1e99
  let tdec = 1e99
  meas tran tref when v(ref)=0.9 rise=2
  meas tran tfb when v(fb)=v(fb_b) cross=3
  meas tran tdec when v(dec)=v(dec_b) cross=last
  let tcheck = tref + 3.1n
  let dfin = 1e99
  meas tran dfin find v(dec) at=$&tcheck
  let pin = (tfb - tref)*1e12
  let delay = (tdec - tref)*1e12
  let want = $step lt 0
  let got = dfin gt 0.9
  echo bench: step $step ps, fb crossing $&pin ps after ref, dec $&got expected $&want, ref to dec $&delay ps
  if got <> want or tdec < tref or tfb > 1e98
    echo FAIL decision $step ps from the balance point
    let nf = $failcount + 1
    set failcount = "$&nf"
  end
  if $step = 1
    set pin_late = "$&pin"
  end
  if $step = -1
    set pin_early = "$&pin"
  end
end
let pin_tie = ($pin_late + $pin_early)/2
echo bench: balance point $&pin_tie ps after the ref crossing

* Hold both divider drivers at one level for an exact tie. Every decision
* must be full swing before ref falls.
echo bench: exact tie
alterparam a1 = 0
alterparam vtie = 0.9
alterparam poff = 30p
alterparam off = 30p
reset
tran 1p 6.9n 0 5p
foreach k 1
  let trk = 1e99
  let tfk = 1e99
  meas tran trk when v(ref)=0.9 rise=$k
  meas tran tfk when v(ref)=0.9 fall=2
  let tbefore = tfk - 20p
  let dsw = 1e99
  let dswb = 1e99
  meas tran dsw find v(dec) at=$&tbefore
  meas tran dswb find v(dec_b) at=$&tbefore
  let swing = abs(dsw - dswb)
  let dres = abs(v(xbbpd.outn) - v(xbbpd.outp))
  let tres = 1e99
  meas tran tres when dres=1.6 rise=1 td=$&trk
  let tres_ps = (tres - trk)*1e12
  echo bench: tie cycle $k, comparator full swing $&tres_ps ps after ref, dec swing $&swing V before ref falls
  if swing < 1.6 or swing > 1e98
    echo FAIL tie not resolved by the falling edge
    let nf = $failcount + 1
    set failcount = "$&nf"
  end
end
alterparam a1 = 1
alterparam vtie = 0

* Hold each decision for the injector. The window starts just before the
* ninth ref fall after t1 and lasts one period. Each share keeps a fraction a of
* v_prop - vmid, so the integrals over the last three periods approach qR, the
* area of one packet's response, geometrically. The kick takes K_prop as
* 19.3 MHz/V, from the spur bench at tt.
echo bench: held decisions, kick and feedthrough
set tw0 = 57.7e-9
set tw1 = 64.1e-9
set tr4 = 16.3e-9
foreach ks 00 01 10
  foreach dv 0 1
  if $ks <> 0 or $dv = 1
    if $ks = 00
      alterparam k0 = 0
      alterparam k1 = 0
    end
    if $ks = 01
      alterparam k0 = $vs
      alterparam k1 = 0
    end
    if $ks = 10
      alterparam k0 = 0
      alterparam k1 = $vs
    end
    if $dv = 0
      alterparam off = 1n
      alterparam poff = 1n
    else
      alterparam off = -1n
      alterparam poff = -500p
    end
    reset
    tran 10p 64.2n 0 10p
    let vd = v(v_prop) - v(vmid)
    let tw2 = $tw0 - $per
    let tw3 = $tw0 - 2*$per
    let qint = 1e99
    let qint2 = 1e99
    let qint3 = 1e99
    meas tran qint integ vd from=$tw0 to=$tw1
    meas tran qint2 integ vd from=$&tw2 to=$tw0
    meas tran qint3 integ vd from=$&tw3 to=$&tw2
    let keep = 0
    if $ks <> 0
      let keep = (qint - qint2)/(qint2 - qint3)
    end
    let decw = 1e99
    meas tran decw find v(dec) at=$tw0
    let fdavg = 1e99
    let fdmax = 1e99
    let fdmin = 1e99
    meas tran fdavg avg v(vp_i) from=$tw0 to=$tw1
    meas tran fdmax max v(vp_i) from=$tw0 to=$tw1
    meas tran fdmin min v(vp_i) from=$tw0 to=$tw1
    let vpavg = 1e99
    let vpmax = 1e99
    let vpmin = 1e99
    meas tran vpavg avg v(v_prop) from=$tw0 to=$tw1
    meas tran vpmax max v(v_prop) from=$tw0 to=$tw1
    meas tran vpmin min v(v_prop) from=$tw0 to=$tw1
    if qint > 1e98 or qint3 > 1e98 or vpmin > 1e98 or fdmin > 1e98 or keep < 0 or keep > 0.95
      echo FAIL injector measure
      let nf = $failcount + 1
      set failcount = "$&nf"
    end
    let gotdec = decw gt 0.9
    if gotdec <> $dv
      echo FAIL held decision not reached
      let nf = $failcount + 1
      set failcount = "$&nf"
    end
    let qr = qint + keep*(qint - qint2)/(1 - keep)
    let kick_ps = 19.3e6*qr/3.75e9*1e12
    let ripple = 1e3*max(vpmax - vpavg, vpavg - vpmin)
    let fdripple = 1e3*max(fdmax - fdavg, fdavg - fdmin)
    if $ks = 00
      set qr00 = "$&qr"
      echo bench: no kick, dec $dv, peak from the mean $&ripple mV on v_prop, $&fdripple mV on the varactor feed
      if fdripple > 2
        echo FAIL feedthrough above 2 mV
        let nf = $failcount + 1
        set failcount = "$&nf"
      end
    else
      echo bench: kick $ks dec $dv qR $&qr Vs, kick $&kick_ps ps, share keeps $&keep, peak from the mean $&ripple mV on v_prop, $&fdripple mV on the varactor feed
    end
    if $ks = 01
      if $dv = 0
        set qr01p = "$&qr"
      else
        set qr01n = "$&qr"
      end
      let ipd = 1e99
      let irt = 1e99
      let ipi = 1e99
      meas tran ipd avg i(vddpd) from=$tw0 to=$tw1
      meas tran irt avg i(vddrt) from=$tw0 to=$tw1
      meas tran ipi avg i(vddpi) from=$tw0 to=$tw1
      let ppd = -1e6*ipd*$vs
      let prt = -1e6*irt*$vs
      let ppi = -1e6*ipi*$vs
      echo bench: mean power bbpd $&ppd uW, retime $&prt uW, prop_inj $&ppi uW

*     measure kickback and input charge on fb
      let tka = $tr4 - 100p
      let tkb = $tr4 + 500p
      let fbst = 1e99
      let fbmax = 1e99
      let fbmin = 1e99
      meas tran fbst find v(fb) at=$&tka
      meas tran fbmax max v(fb) from=$&tka to=$&tkb
      meas tran fbmin min v(fb) from=$&tka to=$&tkb
      let kb = 1e3*max(fbmax - fbst, fbst - fbmin)
      if $dv = 0
        let tqa = $tr4 + 0.8n
        let tqb = $tr4 + 1.4n
      else
        let tqa = $tr4 - 1.2n
        let tqb = $tr4 - 0.6n
      end
      let qin = 1e99
      meas tran qin integ i(vsfb) from=$&tqa to=$&tqb
      let cin = 1e15*qin/$vs
      echo bench: fb held at dec $dv, kickback $&kb mV at the ref edge, input capacitance $&cin fF
      if $dv = 1
        let tr1 = 1e99
        let td1 = 1e99
        meas tran tr1 when v(ref)=0.9 rise=1
        meas tran td1 when v(dec)=0.9 rise=1 td=1n
        let dly = (td1 - tr1)*1e12
        echo bench: ref to dec $&dly ps with fb 500 ps early
      end
    end
    if $ks = 10
      if $dv = 0
        set qr10p = "$&qr"
      else
        set qr10n = "$&qr"
      end
    end

*   keep the varactor feed on a uniform grid for the even part
    linearize v(vp_i)
    let vpl = v(vp_i)
    if $ks = 01
      if $dv = 0
        set plot01p = $curplot
      else
        set plot01n = $curplot
      end
    end
    if $ks = 10
      if $dv = 0
        set plot10p = $curplot
      else
        set plot10n = $curplot
      end
    end
  end
  end
end
* measure the asymmetry from the offset that the switches leave with no kick
let asym01 = 100*($qr01p + $qr01n - 2*$qr00)/(($qr01p - $qr01n)/2)
let asym10 = 100*($qr10p + $qr10n - 2*$qr00)/(($qr10p - $qr10n)/2)
let ratio = ($qr10p - $qr10n)/($qr01p - $qr01n)
let k01 = 19.3e6*($qr01p - $qr01n)/2/3.75e9*1e12
let k10 = 19.3e6*($qr10p - $qr10n)/2/3.75e9*1e12
echo bench: mean kick 01 $&k01 ps, 10 $&k10 ps, ratio $&ratio
echo bench: sign asymmetry 01 $&asym01 %, 10 $&asym10 %
if abs(k01 - 0.1) > 0.02 or $qr01p < 0
  echo FAIL kick 01 off 0.1 ps by more than 20% or of the wrong sign
  let nf = $failcount + 1
  set failcount = "$&nf"
end

* average the feed over both decisions to get the part that repeats every cycle
let i0 = floor($tw0/10p)
let i1 = floor($tw1/10p)
foreach pair 01 10
  if $pair = 01
    let evn = ({$plot01p}.vpl + {$plot01n}.vpl)/2
  else
    let evn = ({$plot10p}.vpl + {$plot10n}.vpl)/2
  end
  let seg = evn[i0,i1]
  let evpk = 1e3*max(vecmax(seg) - mean(seg), mean(seg) - vecmin(seg))
  echo bench: kick $pair even part of the varactor feed $&evpk mV peak
  if evpk > 2
    echo FAIL reference feedthrough above 2 mV
    let nf = $failcount + 1
    set failcount = "$&nf"
  end
end

* Run the decisions 0 1 1 1 1 0 0 0 0 from the first ref edge through the
* retimer. At rising edge m of clk_logic (m >= 2), dec_pair1 holds
* decision 2m-3 and dec_pair0 decision 2m-4.
echo bench: retiming
alterparam k0 = $vs
alterparam k1 = 0
alterparam a1 = 0
alterparam a2 = 1
foreach dc 100p 300p
  alterparam dclk = $dc
  reset
  tran 40p 56.3n 0 40p
  let decs = vector(8)
  let k = 0
  while k < 8
    let ts = $t1 + k*$per + 2.5e-9
    let dk = 1e99
    meas tran dk find v(dec) at=$&ts
    let decs[k] = dk gt 0.9
    let k = k + 1
  end
  let tclk = vector(5)
  let m = 1
  while m <= 5
    let tc = 1e99
    meas tran tc when v(clk_logic)=0.9 rise=$&m
    let tclk[m-1] = tc
    let m = m + 1
  end
  let m = 2
  while m <= 5
    let tc = tclk[m-1]
    let p1 = 1e99
    let p0 = 1e99
    meas tran p1 find v(dec_pair1) at=$&tc
    meas tran p0 find v(dec_pair0) at=$&tc
    let tq = tc + 1n
    let f1 = 1e99
    let f0 = 1e99
    meas tran f1 find v(q1) at=$&tq
    meas tran f0 find v(q0) at=$&tq
    let b1 = p1 gt 0.9
    let b0 = p0 gt 0.9
    let e1 = decs[2*m-3]
    let e0 = decs[2*m-4]
    let g1 = f1 gt 0.9
    let g0 = f0 gt 0.9
    echo bench: clk_logic delay $dc edge $&m pair $&b1 $&b0 expected $&e1 $&e0 logic flops $&g1 $&g0
    if b1 <> e1 or b0 <> e0 or g1 <> e1 or g0 <> e0 or tc > 1e98
      echo FAIL retimed pair
      let nf = $failcount + 1
      set failcount = "$&nf"
    end
    let m = m + 1
  end

* find the distance of every output change to the nearest clk_logic rise
  let margin = 1
  foreach node dec_pair1 dec_pair0
    let j = 1
    while j < 20
      let tx = 1e99
      meas tran tx when v($node)=0.9 cross=$&j
      if tx > 1e98
        break
      end
      let dist = vecmin(abs(tclk - tx))
      if dist < margin
        let margin = dist
      end
      let j = j + 1
    end
  end
  let margin_ns = margin*1e9
  echo bench: clk_logic delay $dc, closest output change $&margin_ns ns from a clk_logic rise
  if margin < 2e-9
    echo FAIL pair not stable 2 ns around clk_logic
    let nf = $failcount + 1
    set failcount = "$&nf"
  end
end
alterparam a1 = 1
alterparam a2 = 0
alterparam dclk = 200p

* Find the balance of flop A by bisection on the master's outcome 2.1 ns
* after ref falls. The difference of the two bracketing runs grows as
* exp(t/tau) while both are still small, which gives tau and the time to
* full swing from 0.01 ps off balance. The run lasts 2.6 ns because near
* balance the master dwells for more than 1 ns at slow and cold.
echo bench: flop metastability
set mlo = 10e-12
set mhi = 60e-12
set slo = 0
set shi = 0
set found = 0
set small_lo = 1e99
set small_hi = 1e99
let it = 0
while it < 20
  if $slo = 0
    set mt = $mlo
  else
    if $shi = 0
      set mt = $mhi
    else
      let mtn = ($mlo + $mhi)/2
      set mt = "$&mtn"
    end
  end
  alterparam mdel = $mt
  reset
  tran 1p 2.6n 0 5p
  let tfm = 1e99
  meas tran tfm when v(ref_m)=0.9 fall=1
  let dmas = v(xretm.ma) - v(xretm.ma_b)
  let dmabs = abs(dmas)
  let tlate = tfm + 2.1n
  let dlate = 1e99
  let tsmall = 1e99
  meas tran dlate find dmas at=$&tlate
  meas tran tsmall when dmabs=0.6 rise=last
  if dlate > 1e98 or tfm > 1e98
    echo FAIL metastability measure
    let nf = $failcount + 1
    set failcount = "$&nf"
    break
  end
  let outcome = 2*(dlate gt 0) - 1
  let tsmall_ps = (tsmall - tfm)*1e12
  if tsmall > 1e98
    echo bench: data $mt after ref falls, master never regenerates through 0.6 V, outcome $&outcome
  else
    echo bench: data $mt after ref falls, master regenerates through 0.6 V $&tsmall_ps ps after ref falls, outcome $&outcome
  end

* move the bracket down or up, then halve it
  if $slo = 0
    if outcome < 0
      set mhi = $mlo
      set shi = -1
      set plothi = $curplot
      set small_hi = "$&tsmall"
      let w = $mlo - 30e-12
      set mlo = "$&w"
    else
      set slo = 1
      set plotlo = $curplot
      set small_lo = "$&tsmall"
    end
  else
    if $shi = 0
      if outcome > 0
        set mlo = $mhi
        set plotlo = $curplot
        set small_lo = "$&tsmall"
        let w = $mhi + 30e-12
        set mhi = "$&w"
      else
        set shi = -1
        set plothi = $curplot
        set small_hi = "$&tsmall"
      end
    else
      if outcome > 0
        set mlo = $mt
        set plotlo = $curplot
        set small_lo = "$&tsmall"
      else
        set mhi = $mt
        set plothi = $curplot
        set small_hi = "$&tsmall"
      end
    end
  end
  if $slo <> 0 and $shi <> 0 and $mhi - $mlo < 0.02e-12
    set found = 1
    break
  end
  let it = it + 1
end

* measure the growth of the difference between the two bracketing runs
set tb = $small_lo
if $small_hi < $small_lo
  set tb = $small_hi
end
if $found = 0 or $tb > 1e98
  echo FAIL flop balance not found within 0.02 ps or not resolved in the run
  let nf = $failcount + 1
  set failcount = "$&nf"
else
  let tav = $tb - 40p
  set ta = "$&tav"
  setplot $plotlo
  let dmlo_a = 1e99
  let dmlo_b = 1e99
  meas tran dmlo_a find dmas at=$ta
  meas tran dmlo_b find dmas at=$tb
  set lo_a = "$&dmlo_a"
  set lo_b = "$&dmlo_b"
  setplot $plothi
  let dmhi_a = 1e99
  let dmhi_b = 1e99
  meas tran dmhi_a find dmas at=$ta
  meas tran dmhi_b find dmas at=$tb
  let grow_a = $lo_a - dmhi_a
  let grow_b = $lo_b - dmhi_b
  if grow_a <= 0 or grow_b <= grow_a or dmhi_b > 1e98 or $lo_b > 1e98
    echo FAIL flop growth measure, difference $&grow_a V then $&grow_b V
    let nf = $failcount + 1
    set failcount = "$&nf"
  else
    let taum = 40e-12/ln(grow_b/grow_a)
    let slope = grow_b/($mhi - $mlo)
    let tres = $tb - tfm + taum*ln(1.6/(slope*1e-14))
    let window = (1.6/slope)*exp(-(2e-9 - ($tb - tfm))/taum)
    let taum_ps = taum*1e12
    let tres_ps = tres*1e12
    echo bench: flop A tau $&taum_ps ps, full swing $&tres_ps ps after ref falls from 0.01 ps off balance
    echo bench: data window still unresolved 2 ns after ref falls $&window s
    if tres > 2e-9
      echo FAIL flop resolution above 2 ns
      let nf = $failcount + 1
      set failcount = "$&nf"
    end
  end
end

echo bench: failures $failcount
if $failcount = 0
  echo bench: PASS
else
  echo bench: FAIL
end
.endc
.end
