v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Unity-gain follower into 2 pF, loop broken between OUT and INN by a Middlebrook probe} 40 -330 0 0 0.3 0.3 {}
C {opamp/opamp.sym} 400 0 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -20 0 0 {name=p1 lab=INP}
C {devices/lab_pin.sym} 320 20 0 0 {name=p2 lab=INN}
C {devices/lab_pin.sym} 480 0 0 1 {name=p3 lab=OUT}
C {devices/lab_pin.sym} 370 60 0 0 {name=p4 lab=IBIAS}
C {devices/lab_pin.sym} 400 -50 0 0 {name=p5 lab=VDD}
C {devices/gnd.sym} 400 50 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} 80 -200 0 0 {name=Vdd value=1.2}
C {devices/lab_pin.sym} 80 -230 0 0 {name=p6 lab=VDD}
C {devices/gnd.sym} 80 -170 0 0 {name=l2 lab=GND}
C {devices/isource.sym} 200 -200 0 0 {name=Ibias value=10u}
C {devices/lab_pin.sym} 200 -230 0 0 {name=p7 lab=VDD}
C {devices/lab_pin.sym} 200 -170 0 0 {name=p8 lab=IBIAS}
C {devices/vsource.sym} 80 80 0 0 {name=Vinput value=0.6}
C {devices/lab_pin.sym} 80 50 0 0 {name=p9 lab=INP}
C {devices/gnd.sym} 80 110 0 0 {name=l3 lab=GND}
C {devices/capa.sym} 560 80 0 0 {name=Cload value=2p m=1}
C {devices/lab_pin.sym} 560 50 0 0 {name=p10 lab=OUT}
C {devices/gnd.sym} 560 110 0 0 {name=l4 lab=GND}
C {devices/vsource.sym} 680 -200 0 0 {name=Vinject value="dc 0 ac 1"}
C {devices/lab_pin.sym} 680 -230 0 0 {name=p11 lab=INJECT}
C {devices/lab_pin.sym} 680 -170 0 0 {name=p12 lab=OUT}
C {devices/isource.sym} 800 -200 2 0 {name=Iinject value="dc 0 ac 0"}
C {devices/gnd.sym} 800 -170 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 800 -230 0 0 {name=p13 lab=INJECT}
C {devices/vsource.sym} 920 -200 0 0 {name=Vforward value=0}
C {devices/lab_pin.sym} 920 -230 0 0 {name=p14 lab=INJECT}
C {devices/lab_pin.sym} 920 -170 0 0 {name=p15 lab=INN}
C {devices/code_shown.sym} 40 200 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include [xschem get current_dirname]/../../build/spice/opamp.spice
"}
C {devices/code_shown.sym} 560 200 0 0 {name=NGSPICE only_toplevel=true
value="
.control
op
let vos_mv = 1000 * (v(out) - v(inp))
let idd_ua = -1e6 * i(vdd)
echo \\"vos_mv = $&vos_mv\\"
echo \\"idd_ua = $&idd_ua\\"

ac dec 100 1 1g
let voltage_ratio = -v(out) / v(inject)
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 100 1 1g
let current_ratio = i(vinject) / i(vforward)
let loop_gain = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let gain_db = db(loop_gain)
let margin = 180 + 180 / pi * cph(loop_gain)
let frequency_mhz = real(frequency) / 1e6
meas ac dc_gain_db find gain_db at = 10
meas ac ugb_mhz find frequency_mhz when gain_db = 0 fall = 1
meas ac pm_deg find margin when gain_db = 0 fall = 1
.endc
"}
