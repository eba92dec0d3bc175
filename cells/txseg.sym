v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @mult=1 @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 160 {}
B 5 -62.5 7.5 -57.5 12.5 {name=gp dir=in}
T {gp} -55 5 0 0 0.15 0.15 {}
B 5 -62.5 27.5 -57.5 32.5 {name=gn dir=in}
T {gn} -55 25 0 0 0.15 0.15 {}
B 5 -62.5 47.5 -57.5 52.5 {name=vcasc dir=in}
T {vcasc} -55 45 0 0 0.15 0.15 {}
B 5 -62.5 67.5 -57.5 72.5 {name=vtail dir=in}
T {vtail} -55 65 0 0 0.15 0.15 {}
B 5 -62.5 87.5 -57.5 92.5 {name=pada dir=inout}
T {pada} -55 85 0 0 0.15 0.15 {}
B 5 -62.5 107.5 -57.5 112.5 {name=padb dir=inout}
T {padb} -55 105 0 0 0.15 0.15 {}
B 5 -62.5 127.5 -57.5 132.5 {name=vss dir=inout}
T {vss} -55 125 0 0 0.15 0.15 {}
T {@symname mult=@mult} -55 -30 0 0 0.2 0.2 {}
T {the @mult=1 token in format puts the parameter on the cell's own .subckt line} -55 170 0 0 0.1 0.1 {}
