v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @@INP @@INN @@OUT @@IBIAS @@VDD @@VSS opamp"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -30 45 -30 60 {}
L 4 -50 -20 -40 -20 {}
L 4 -45 -25 -45 -15 {}
L 4 -50 20 -40 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -32.5 57.5 -27.5 62.5 {name=IBIAS dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {INP} -78 -34 0 0 0.15 0.15 {}
T {INN} -78 6 0 0 0.15 0.15 {}
T {OUT} 64 -14 0 0 0.15 0.15 {}
T {IBIAS} -28 50 0 0 0.15 0.15 {}
T {VDD} 4 -50 0 0 0.15 0.15 {}
T {VSS} 4 38 0 0 0.15 0.15 {}
T {@name} 10 -70 0 0 0.2 0.2 {}
T {opamp} -20 -6 0 0 0.25 0.25 {}
