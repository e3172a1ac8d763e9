* bias development bench

.include corner.spice
.include ../blocks/bias.sp
.options method=trap temp={tempc}
.csparam vsup={vsup}
.csparam tempc={tempc}

* Ramp the supply from zero in 100 ns
* The PMOS loads have their own copy of the supply, so Vdd carries only
* the bias block.
Vdd vdd 0 PWL(0 0 10n 0 110n {vsup})
Vload vload 0 PWL(0 0 10n 0 110n {vsup})

XDUT vbn vbp vmid vdd 0 bias

* Load vbn with 150 units and measure one
Vun dun 0 0.6
XUN dun vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vln dln 0 0.6
XLN dln vbn 0 0 sky130_fd_pr__nfet_01v8 w=298 l=0.5 nf=149 ad=43.5 as=43.5 pd=343.5 ps=343.5

* Load vbp with 150 units and measure one
Vup dup 0 {vsup-0.6}
XUP dup vbp vload vload sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vlp dlp 0 {vsup-0.6}
XLP dlp vbp vload vload sky130_fd_pr__pfet_01v8 w=596 l=0.5 nf=149 ad=87 as=87 pd=643.5 ps=643.5

* Load vmid with a 10k leak to the proportional node
Vprop vprop 0 {vsup/2}
XRL vmid vprop 0 sky130_fd_pr__res_high_po_1p41 l=42.3

.control
echo "bias_dev: corner $corner"

* Create the result vectors in the constants plot
* ngspice cannot create a vector in another plot, only assign to one, so
* every result is made here before the first analysis.
let in_ua = 0
let ip_ua = 0
let t_start = -1
let power_mw = 0
let vbn_v = 0
let vbp_v = 0
let vmid_v = 0
let zmid = 0
let vm1 = 0
let im1 = 0
let in_lo = 0
let in_hi = 0
let ip_lo = 0
let ip_hi = 0

* Start from a 0 V supply
tran 0.5n 1.5u 0 0.5n
let last = length(time) - 1
let fin_n = -i(vun)[last]
let fin_p = i(vup)[last]
let tn = 0
let tp = 0
meas tran tn when i(vun)=-0.99*fin_n cross=last
meas tran tp when i(vup)=0.99*fin_p cross=last
let const.in_ua = fin_n*1e6
let const.ip_ua = fin_p*1e6
let const.power_mw = -v(vdd)[last]*i(vdd)[last]*1000
let const.vbn_v = v(vbn)[last]
let const.vbp_v = v(vbp)[last]
let const.vmid_v = v(vmid)[last]
if tn > 0
  if tp > 0
    let const.t_start = tn - 10n
    if tp > tn
      let const.t_start = tp - 10n
    end
  end
end
setplot const

* Hold the supplies at their final value for the operating points
alter vdd dc = vsup
alter vload dc = vsup

* Pull 10 uA more through the leak to find the vmid impedance
op
let const.vm1 = v(vmid)
let const.im1 = i(vprop)
setplot const
let vprop2 = vsup/2 + 0.1
alter vprop dc = vprop2
op
let const.zmid = abs((v(vmid) - const.vm1)/(i(vprop) - const.im1))
setplot const

* Move the unit drains 0.2 V either way
dc vun 0.4 0.8 0.4
let const.in_lo = -i(vun)[0]*1e6
let const.in_hi = -i(vun)[1]*1e6
setplot const
let vup_lo = vsup - 0.4
let vup_hi = vsup - 0.8
dc vup $&vup_lo $&vup_hi -0.4
let const.ip_lo = i(vup)[0]*1e6
let const.ip_hi = i(vup)[1]*1e6
setplot const

* Report
echo "bias_dev: results at $corner"
let t_start_ns = t_start*1e9
let zmid_k = zmid/1000
print in_ua ip_ua vbn_v vbp_v vmid_v zmid_k power_mw t_start_ns
print in_lo in_hi ip_lo ip_hi
if t_start < 0
  echo "bias_dev: FAIL a start-up measurement did not cross"
end
if t_start > 1u
  echo "bias_dev: FAIL start-up slower than 1 us"
end
if power_mw > 1
  echo "bias_dev: FAIL power above 1 mW"
end
if zmid > 5k
  echo "bias_dev: FAIL vmid impedance above 5k"
end
echo "bias_dev: done"
.endc

.end
