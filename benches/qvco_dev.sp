* QVCO start-up, quadrature and tuning testbench

.include corner.spice
.include ../blocks/qvco_core.sp
.include ../blocks/qvco_bias.sp
.include ../blocks/coils.sp
.include ../top/qvco.sp
.options method=trap
.csparam vsup={vsup}

* supply, and a mirror diode for vbp until the bias block exists
VDD vdd 0 {vsup}
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
IB vbp 0 20u

* codes and tuning voltages, logic levels through 100 ohm
VBAND band_s 0 0
RBAND band_s band 100
VB2 b2_s 0 0
RB2 b2_s bank2 100
VB1 b1_s 0 0
RB1 b1_s bank1 100
VB0 b0_s 0 0
RB0 b0_s bank0 100
VINT v_int 0 0.9
VPROP v_prop 0 0.9

XQ i_p i_n q_p q_n v_int v_prop band bank2 bank1 bank0 vbp vdd 0 qvco

* load each tank node like the divider, its dummy and the buffer (27 fF and 40 uS)
XLIP i_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XLIN i_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XLQP q_p 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XLQN q_n 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
XRLI i_p i_n 0 sky130_fd_pr__res_high_po_0p35 l=46
XRLQ q_p q_n 0 sky130_fd_pr__res_high_po_0p35 l=46

* kick the I tank once to start
IKICK 0 i_p pulse(0 200u 0.2n 20p 20p 0.2n 1)

.control
set noaskquit

* list the cases by band, bank bits, v_int, v_prop and time step (50 steps a cycle)
set cband = ( 0    0    1     1     1     1     1     1     1     1     1     1     1     1     1     1     )
set cb2 =   ( 1    0    1     0     0     0     0     0     0     0     0     0     0     0     1     0     )
set cb1 =   ( 1    0    1     0     1     1     1     1     1     1     1     1     1     1     0     1     )
set cb0 =   ( 1    0    1     0     1     1     1     1     1     1     1     1     1     1     0     1     )
set cvint = ( 0.3  1.5  0.3   1.5   0.3   1.5   0.375 0.525 0.675 0.825 0.975 1.125 1.275 1.425 0.975 0.975 )
set cvprp = ( 0.9  0.9  0.9   0.9   0.9   0.9   0.9   0.9   0.9   0.9   0.9   0.9   0.9   0.9   0.9   1.1   )
set cstep = ( 6.4p 6.4p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p 5.33p )
set rf = ( )
set rph = ( )
set rwv = ( )
set nfail = 0

echo "case band code v_int v_prop : f_GHz I-Q_deg t_start_ns vdiff_pk_V vse_pk_V ct_V idd_mA worst_V"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  * reparse first, because a transient after alter alone starts from a stale state
  reset

  * apply the codes and tuning voltages
  let vband = $cband[$k]*vsup
  let v2 = $cb2[$k]*vsup
  let v1 = $cb1[$k]*vsup
  let v0 = $cb0[$k]*vsup
  alter VBAND dc = $&vband
  alter VB2 dc = $&v2
  alter VB1 dc = $&v1
  alter VB0 dc = $&v0
  alter VINT dc = $cvint[$k]
  alter VPROP dc = $cvprp[$k]

  * run 28 ns and measure over the last 8 ns
  * The integral group nodes take about 25 ns to settle after start-up, so the 3.75 GHz band
  * still reads about 7 MHz high here. Slopes taken this way agree with 70 ns runs within 2 %.
  tran $cstep[$k] 28n 0 $cstep[$k]
  let vdi = v(i_p)-v(i_n)
  let vdq = v(q_p)-v(q_n)
  let vdg = v(i_p)-v(xq.g_i_p)
  let vds = v(q_p)-v(xq.s_q_p)
  let vgs = v(xq.g_q_p)-v(xq.s_q_p)
  let vsw = v(xq.sw_i_a)-v(xq.sw_i_b)
  let vxg = v(xq.xcore.x2_q_n)-v(bank2)
  let vvh = v(xq.xcore.int4_q_p)-v(xq.xcore.vi_q)
  let vvl = v(xq.xcore.vi_q)-v(xq.xcore.int1_q_p)

  * preset every result so that a failed measurement shows
  let tper = -99
  let t_i = -99
  let t_q = -99
  let vmax = -99
  let vmin = -99
  let ipmax = -99
  let ipmin = -99
  let ctav = -99
  let iav = -99
  let tstart = -99
  meas tran tper trig vdi val=0 td=20n rise=1 targ vdi val=0 td=20n rise=21
  meas tran t_i when vdi=0 td=20n rise=3
  meas tran t_q when vdq=0 td=$&t_i rise=1
  meas tran vmax max vdi from=20n to=28n
  meas tran vmin min vdi from=20n to=28n
  meas tran ipmax max v(i_p) from=20n to=28n
  meas tran ipmin min v(i_p) from=20n to=28n
  meas tran ctav avg v(xq.ct_i) from=20n to=28n
  meas tran iav avg i(VDD) from=20n to=28n
  let thr = 0.9*vmax
  meas tran tstart when vdi=$&thr rise=1

  * measure the largest voltage across the pair, a switch and a varactor
  let w1 = -99
  let w2 = -99
  let w3 = -99
  let w4 = -99
  let w5 = -99
  let w6 = -99
  let w7 = -99
  let w8 = -99
  let w9 = -99
  let w10 = -99
  meas tran w1 max v(q_p) from=20n to=28n
  meas tran w2 max vdg from=20n to=28n
  meas tran w3 max vds from=20n to=28n
  meas tran w4 max vgs from=20n to=28n
  meas tran w5 max v(xq.xcore.x2_i_p) from=20n to=28n
  meas tran w6 max v(xq.xcore.x0_q_p) from=20n to=28n
  meas tran w7 max vsw from=20n to=28n
  meas tran w8 max vxg from=20n to=28n
  meas tran w9 max vvh from=20n to=28n
  meas tran w10 max vvl from=20n to=28n

  * check every measurement, since a failed one keeps its preset
  let bad = (tper eq -99) + (t_i eq -99) + (t_q eq -99) + (vmax eq -99) + (vmin eq -99) + (tstart eq -99)
  let bad = bad + (ipmax eq -99) + (ipmin eq -99) + (ctav eq -99) + (iav eq -99)
  let bad = bad + (w1 eq -99) + (w2 eq -99) + (w3 eq -99) + (w4 eq -99) + (w5 eq -99) + (w6 eq -99) + (w7 eq -99)
  let bad = bad + (w8 eq -99) + (w9 eq -99) + (w10 eq -99)
  if bad > 0
    echo "case $k: measurement failed"
    set nfail = "$nfail+1"
  end

  * derive frequency, phase of I against Q (+90 when I leads) and amplitudes
  let fr = 20/tper
  let ph = 360*(t_q-t_i)/(tper/20)
  let ph = ph-360*floor((ph+180)/360)
  let worst = ipmax
  foreach wn w1 w2 w3 w4 w5 w6 w7 w8 w9 w10
    if $wn > worst
      let worst = $wn
    end
  end
  let vdpk = (vmax-vmin)/2
  let vsepk = (ipmax-ipmin)/2
  let idd = -iav*1e3
  let fghz = fr/1e9
  let tsn = tstart*1e9
  let code = 4*$cb2[$k]+2*$cb1[$k]+$cb0[$k]
  set rf = ( $rf "$&fr" )
  set rph = ( $rph "$&ph" )
  set rwv = ( $rwv "$&worst" )
  echo "$k $cband[$k] $&code $cvint[$k] $cvprp[$k] : $&fghz $&ph $&tsn $&vdpk $&vsepk $&ctav $&idd $&worst"
  destroy all
end

* derive band edges, tuning range and gains
let fb0lo = $rf[1]/1e9
let fb0hi = $rf[2]/1e9
let fb1lo = $rf[3]/1e9
let fb1hi = $rf[4]/1e9
let kint = ($rf[6]-$rf[5])/1e6
let s045 = ($rf[8]-$rf[7])/1e6/0.15
let s075 = ($rf[10]-$rf[9])/1e6/0.15
let s105 = ($rf[12]-$rf[11])/1e6/0.15
let s135 = ($rf[14]-$rf[13])/1e6/0.15
let kprop = ($rf[16]-$rf[11])/1e6/0.2
let lsb = $rf[11]-$rf[15]
let step34 = 100*lsb/$rf[11]
let steps = kint*1e6/lsb
let code_mhz = s105*0.00468
compose phs values $rph
compose wvs values $rwv
let phmin = vecmin(phs)
let phmax = vecmax(phs)
let wmax = vecmax(wvs)
let dev90 = vecmax(abs(phs-90))
echo "band 3.125 GHz: $&fb0lo to $&fb0hi GHz"
echo "band 3.75 GHz: $&fb1lo to $&fb1hi GHz"
echo "integral range at code 3 (3.75 GHz band): $&kint MHz over 0.3 to 1.5 V, $&steps bank steps"
echo "integral slope at v_int 0.45 0.75 1.05 1.35 V: $&s045 $&s075 $&s105 $&s135 MHz/V"
echo "integral step a DAC code at 1.05 V: $&code_mhz MHz"
echo "proportional varactor: $&kprop MHz/V"
echo "bank step from code 3 to 4 (3.75 GHz band): $&step34 %"
echo "I-to-Q phase over all cases: $&phmin to $&phmax deg, at most $&dev90 deg from +90"
echo "worst voltage across an lvt device: $&wmax V"
let nf = $nfail
echo "cases with a failed measurement: $&nf"
.endc
.end
