v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Track-and-hold: the sampler into the op-amp follower, 1 MS/s, VIN moved in each hold phase} 40 -330 0 0 0.3 0.3 {}
C {sampler/sampler.sym} 300 0 0 0 {name=x1}
C {devices/lab_pin.sym} 220 0 0 0 {name=p1 lab=VIN}
C {devices/lab_pin.sym} 380 0 0 1 {name=p2 lab=VHOLD}
C {devices/lab_pin.sym} 260 60 0 0 {name=p3 lab=CLK}
C {devices/lab_pin.sym} 300 -60 0 0 {name=p4 lab=VDD}
C {devices/gnd.sym} 300 60 0 0 {name=l1 lab=GND}
C {opamp/opamp.sym} 600 0 0 0 {name=x2}
C {devices/lab_pin.sym} 520 -20 0 0 {name=p5 lab=VHOLD}
C {devices/lab_pin.sym} 520 20 0 0 {name=p6 lab=OUT}
C {devices/lab_pin.sym} 680 0 0 1 {name=p7 lab=OUT}
C {devices/lab_pin.sym} 570 60 0 0 {name=p8 lab=IBIAS}
C {devices/lab_pin.sym} 600 -50 0 0 {name=p9 lab=VDD}
C {devices/gnd.sym} 600 50 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=1.2}
C {devices/lab_pin.sym} 80 -230 0 0 {name=p10 lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l3 lab=GND}
C {devices/isource.sym} 200 -200 0 0 {name=Ibias value=10u}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p11 lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p12 lab=IBIAS}
C {devices/vsource.sym} 320 -200 0 0 {name=Vclk value="pulse(0 1.2 100n 1n 1n 499n 1000n)"}
C {devices/lab_pin.sym} 320 -230 0 0 {name=p13 lab=CLK}
C {devices/gnd.sym} 320 -170 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 80 120 0 0 {name=Vin value="pwl(0 0.65 800n 0.65 801n 0.8 1800n 0.8 1801n 0.5)"}
C {devices/lab_pin.sym} 80 90 0 0 {name=p14 lab=VIN}
C {devices/gnd.sym} 80 150 0 0 {name=l5 lab=GND}
C {devices/capa.sym} 760 80 0 0 {name=Cload value=2p m=1}
C {devices/lab_pin.sym} 760 50 0 0 {name=p15 lab=OUT}
C {devices/gnd.sym} 760 110 0 0 {name=l6 lab=GND}
C {devices/code_shown.sym} 40 220 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include [xschem get current_dirname]/../../build/spice/sampler.spice
.include [xschem get current_dirname]/../../build/spice/opamp.spice
"}
C {devices/code_shown.sym} 560 220 0 0 {name=NGSPICE only_toplevel=true
value="
.ic v(vhold)=0.65
.nodeset v(out)=0.65
.option method=gear reltol=2e-4
.control
tran 1n 2000n 0 1n
* each held level 300 ns into hold, after VIN has moved away from it
meas tran held_first find v(out) at = 900n
meas tran held_second find v(out) at = 1900n
let error_first_mv = 1000 * (held_first - 0.65)
let error_second_mv = 1000 * (held_second - 0.8)
echo \\"error_first_mv = $&error_first_mv\\"
echo \\"error_second_mv = $&error_second_mv\\"
.endc
"}
