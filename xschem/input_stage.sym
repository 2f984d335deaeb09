v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=EP dir=in sim_pinnumber=1}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN dir=in sim_pinnumber=2}
B 5 97.5 -62.5 102.5 -57.5 {name=OP dir=out sim_pinnumber=3}
B 5 97.5 -22.5 102.5 -17.5 {name=ON dir=out sim_pinnumber=4}
B 5 -102.5 37.5 -97.5 42.5 {name=VB dir=in sim_pinnumber=5}
B 5 -102.5 77.5 -97.5 82.5 {name=VG dir=in sim_pinnumber=6}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout sim_pinnumber=7}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout sim_pinnumber=8}
T {EP} -75 -66 0 0 0.2 0.2 {}
T {EN} -75 -26 0 0 0.2 0.2 {}
T {OP} 75 -66 0 1 0.2 0.2 {}
T {ON} 75 -26 0 1 0.2 0.2 {}
T {VB} -75 34 0 0 0.2 0.2 {}
T {VG} -75 74 0 0 0.2 0.2 {}
T {VDD} -12 -96 0 0 0.2 0.2 {}
T {VSS} -10 80 0 0 0.2 0.2 {}
T {@symname} 10 -140 0 0 0.25 0.25 {}
T {@name} -80 -140 0 0 0.25 0.25 {}
