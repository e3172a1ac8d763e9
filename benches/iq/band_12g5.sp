* I/Q accuracy, 3.125 GHz band at mid tuning
* Signoff writes header.spice and cells.spice into each run folder of the iq
* bench, and the bench leaves a copy of this deck there that runs as it stands.

.include header.spice
.include cells.spice
.include sky130_fd_sc_hd.spice

* Open the switched winding, take the middle bank code and v_int
.param band=0
.param bank=3
.param v_int=0.9

* Take 50 steps a cycle at 3.125 GHz
.param step=6.4p
.param stop=22n
.param first_share=1

* Start at the running tank common mode at ss
.param tank_dc=1.075
.param kick=2m

.include oscillator.sp
.end
