* dac development bench

.include corner.spice
.include stdcells.spice
.include ../blocks/dac.sp
.options method=trap temp={tempc}
.csparam vsup={vsup}
.csparam tempc={tempc}

* Set the run
* Every bit moves from code ca to code cb at ta and back at tb, and the
* pattern repeats from zero, so ta=12.8n with tb=25.5n toggles d0 every
* logic period while tb=1 gives a single step.
.param ca=0 cb=0 ta=50n tb=1 tr=0.1n byp=0 vic=0.3
.func bit(c,k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

* Supply the DAC and the logic separately
Vdd vdd 0 {vsup}
Vlogic vlogic 0 {vsup}

* Drive the inputs through kit buffers
V7 a7 0 PWL(0 {vsup*bit(ca,7)} {ta} {vsup*bit(ca,7)} {ta+tr} {vsup*bit(cb,7)} {tb} {vsup*bit(cb,7)} {tb+tr} {vsup*bit(ca,7)}) r=0
V6 a6 0 PWL(0 {vsup*bit(ca,6)} {ta} {vsup*bit(ca,6)} {ta+tr} {vsup*bit(cb,6)} {tb} {vsup*bit(cb,6)} {tb+tr} {vsup*bit(ca,6)}) r=0
V5 a5 0 PWL(0 {vsup*bit(ca,5)} {ta} {vsup*bit(ca,5)} {ta+tr} {vsup*bit(cb,5)} {tb} {vsup*bit(cb,5)} {tb+tr} {vsup*bit(ca,5)}) r=0
V4 a4 0 PWL(0 {vsup*bit(ca,4)} {ta} {vsup*bit(ca,4)} {ta+tr} {vsup*bit(cb,4)} {tb} {vsup*bit(cb,4)} {tb+tr} {vsup*bit(ca,4)}) r=0
V3 a3 0 PWL(0 {vsup*bit(ca,3)} {ta} {vsup*bit(ca,3)} {ta+tr} {vsup*bit(cb,3)} {tb} {vsup*bit(cb,3)} {tb+tr} {vsup*bit(ca,3)}) r=0
V2 a2 0 PWL(0 {vsup*bit(ca,2)} {ta} {vsup*bit(ca,2)} {ta+tr} {vsup*bit(cb,2)} {tb} {vsup*bit(cb,2)} {tb+tr} {vsup*bit(ca,2)}) r=0
V1 a1 0 PWL(0 {vsup*bit(ca,1)} {ta} {vsup*bit(ca,1)} {ta+tr} {vsup*bit(cb,1)} {tb} {vsup*bit(cb,1)} {tb+tr} {vsup*bit(ca,1)}) r=0
V0 a0 0 PWL(0 {vsup*bit(ca,0)} {ta} {vsup*bit(ca,0)} {ta+tr} {vsup*bit(cb,0)} {tb} {vsup*bit(cb,0)} {tb+tr} {vsup*bit(ca,0)}) r=0
VB ab 0 {vsup*byp}
XB7 a7 0 0 vlogic vlogic d7 sky130_fd_sc_hd__buf_2
XB6 a6 0 0 vlogic vlogic d6 sky130_fd_sc_hd__buf_2
XB5 a5 0 0 vlogic vlogic d5 sky130_fd_sc_hd__buf_2
XB4 a4 0 0 vlogic vlogic d4 sky130_fd_sc_hd__buf_2
XB3 a3 0 0 vlogic vlogic d3 sky130_fd_sc_hd__buf_2
XB2 a2 0 0 vlogic vlogic d2 sky130_fd_sc_hd__buf_2
XB1 a1 0 0 vlogic vlogic d1 sky130_fd_sc_hd__buf_2
XB0 a0 0 0 vlogic vlogic d0 sky130_fd_sc_hd__buf_2
XBB ab 0 0 vlogic vlogic bypass sky130_fd_sc_hd__buf_2

XDUT d7 d6 d5 d4 d3 d2 d1 d0 bypass vint vdd 0 dac

* Load v_int with the integral varactor and its wire
XVAR vint vvar 0 sky130_fd_pr__cap_var_lvt w=50 l=0.5
Vvar vvar 0 1.2
CWIRE vint 0 50f

* Start v_int where the filter would hold it, because the 0.5 us pole
* would otherwise need microseconds of run before every measurement.
.ic v(vint)={vic}

.control
echo "dac_dev: corner $corner"

* Create the result vectors in the constants plot
* ngspice cannot create a vector in another plot, only assign to one, so
* every result is made here before the first analysis.
let vs = 0
let idd_normal = 0
let idd_bypass = 0
let table = vector(256)
let tap_err = 0
let err = 0
let seg = 0
let code = 0
let lsb = 0
let settle = vector(3)
let resid = vector(3)
let byperr = vector(3)
let tau = 0
let pole = -1
let ripple = 0
let steps = vector(6)
let steps[0] = 128
let steps[1] = 138
let steps[2] = 100
let steps[3] = 155
let steps[4] = 0
let steps[5] = 255

* Measure the string current at code 0
op
let const.vs = v(vdd)
let const.idd_normal = -i(vdd)
setplot const

* Read the code table, one segment per operating point
* No dc current flows through the tap switches, so the 16 fine taps of the
* selected segment are the outputs of its 16 codes. Each point selects a
* different fine tap and checks that v_int equals it.
while seg < 16
  let code = 17*seg
  let b0 = vs*(code - 2*floor(code/2))
  let b1 = vs*(floor(code/2) - 2*floor(code/4))
  let b2 = vs*(floor(code/4) - 2*floor(code/8))
  let b3 = vs*(floor(code/8) - 2*floor(code/16))
  let b4 = vs*(floor(code/16) - 2*floor(code/32))
  let b5 = vs*(floor(code/32) - 2*floor(code/64))
  let b6 = vs*(floor(code/64) - 2*floor(code/128))
  let b7 = vs*(floor(code/128) - 2*floor(code/256))
  alter V0 dc = b0
  alter V1 dc = b1
  alter V2 dc = b2
  alter V3 dc = b3
  alter V4 dc = b4
  alter V5 dc = b5
  alter V6 dc = b6
  alter V7 dc = b7
  op
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let const.table[16*const.seg+$j] = v(xdut.f$j)
  end
  let const.err = abs(v(vint) - const.table[const.code])
  setplot const
  if err > tap_err
    let tap_err = err
  end
  let seg = seg + 1
end

* Work out LSB, DNL and INL
let lsb = (table[255] - table[0])/255
let dnl = vector(255)
let k = 0
while k < 255
  let dnl[k] = (table[k+1] - table[k])/lsb - 1
  let k = k + 1
end
let inl = (table - table[0] - vector(256)*lsb)/lsb

* Write the code table
set tablefile = dac_codes_{$corner}.txt
echo "# benches/dac_dev.sp at $corner, $&vsup V, $&tempc C: code, v_int in volts" > $tablefile
let k = 0
while k < 256
  let val = table[k]
  echo "$&k $&val" >> $tablefile
  let k = k + 1
end

* Measure the supply current with bypass asserted
alterparam byp = 1
reset
op
let const.idd_bypass = -i(vdd)
setplot const

* Step the code with bypass asserted
* Each step starts settled at code ca, and the settling time counts from
* the input edge at 50 ns until v_int stays within half an LSB.
let n = 0
while n < 3
  let ca = steps[2*n]
  let cb = steps[2*n+1]
  let vic = table[ca]
  alterparam ca = $&ca
  alterparam cb = $&cb
  alterparam vic = $&vic
  alterparam byp = 1
  reset
  tran 0.05n 120n 0 0.05n
  let vfin = v(vint)[length(v(vint))-1]
  let band = 0.5*const.lsb
  let tlo = 0
  let thi = 0
  meas tran tlo when v(vint)=vfin-band cross=last
  meas tran thi when v(vint)=vfin+band cross=last
  let vp = 0
  meas tran vp find v(vint) at=62.8n
  let const.settle[const.n] = -1
  if tlo > 0
    let const.settle[const.n] = tlo - 50n
  end
  if thi > tlo
    let const.settle[const.n] = thi - 50n
  end
  if vp = 0
    let const.settle[const.n] = -1
  end
  let const.resid[const.n] = (vp - vfin)/const.lsb
  let const.byperr[const.n] = (vfin - const.table[const.cb])/const.lsb
  setplot const
  let n = n + 1
end

* Step the code with the filter in
alterparam ca = 100
alterparam cb = 110
let vic = table[100]
alterparam vic = $&vic
alterparam byp = 0
reset
tran 1n 1.5u 0 1n
let v63 = const.table[100] + 0.632*(const.table[110] - const.table[100])
let t63 = 0
meas tran t63 when v(vint)=v63 cross=1
if t63 > 0
  let const.tau = t63 - 50n
  let const.pole = 1/(2*pi*const.tau)
end
setplot const

* Toggle d0 every logic period with the filter in
alterparam ca = 128
alterparam cb = 129
alterparam ta = 12.8n
alterparam tb = 25.5n
let vic = (table[128] + table[129])/2
alterparam vic = $&vic
alterparam byp = 0
reset
tran 0.064n 180n 0 0.064n
let rip = -1
meas tran rip pp v(vint) from=128.8n to=180n
let const.ripple = rip
setplot const

* Report
echo "dac_dev: results at $corner"
let lsb_mv = lsb*1000
let v0 = table[0]
let v255 = table[255]
let dnl_min = minimum(dnl)
let dnl_max = maximum(dnl)
let inl_min = minimum(inl)
let inl_max = maximum(inl)
let tap_err_uv = tap_err*1e6
let istr_ua = idd_normal*1e6
let ibyp_ua = idd_bypass*1e6
let pole_khz = pole/1000
let ripple_uv = ripple*1e6
print lsb_mv v0 v255 dnl_min dnl_max inl_min inl_max tap_err_uv
print istr_ua ibyp_ua pole_khz ripple_uv
let n = 0
while n < 3
  let from = steps[2*n]
  let to = steps[2*n+1]
  let s_ns = settle[n]*1e9
  let r_lsb = resid[n]
  let e_lsb = byperr[n]
  echo "step $&from to $&to: settle $&s_ns ns, left at 12.8 ns $&r_lsb LSB, bypass value error $&e_lsb LSB"
  let n = n + 1
end
if dnl_min < -0.5
  echo "dac_dev: FAIL dnl below -0.5 LSB"
end
if dnl_max > 0.5
  echo "dac_dev: FAIL dnl above 0.5 LSB"
end
if inl_min < -2
  echo "dac_dev: FAIL inl below -2 LSB"
end
if inl_max > 2
  echo "dac_dev: FAIL inl above 2 LSB"
end
if minimum(settle) < 0
  echo "dac_dev: FAIL a settling measurement did not cross its band"
end
if pole < 0
  echo "dac_dev: FAIL the pole measurement did not cross 63 percent"
end
if ripple < 0
  echo "dac_dev: FAIL the ripple measurement did not run"
end
echo "dac_dev: done"
.endc

.end
