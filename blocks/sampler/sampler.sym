v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @@VIN @@VHOLD @@CLK @@VDD @@VSS sampler"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -40 40 -40 60 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -30 0 -10 0 {}
L 4 -10 0 10 -12 {}
L 4 14 0 30 0 {}
L 4 30 0 30 12 {}
L 4 24 12 36 12 {}
L 4 24 16 36 16 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VHOLD dir=out}
B 5 -42.5 57.5 -37.5 62.5 {name=CLK dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VIN} -56 -12 0 0 0.15 0.15 {}
T {VHOLD} 26 -28 0 0 0.15 0.15 {}
T {CLK} -56 24 0 0 0.15 0.15 {}
T {VDD} 4 -56 0 0 0.15 0.15 {}
T {VSS} 4 44 0 0 0.15 0.15 {}
T {@name} 64 -56 0 0 0.2 0.2 {}
T {sampler} -30 -34 0 0 0.2 0.2 {}
