v {xschem version=3.4.5 file_version=1.2
* Kuscap: the kit's n-well to p-substrate junction (subcircuit ddnwpsub in
* diodes.lib), which the kit ships without an xschem symbol. Used for the
* guard well under the resistor array of kuscap_net.
}
G {}
K {type=diode
format="@spiceprefix@name @pinlist ddnwpsub w=@w l=@l"
template="name=D1
w=10e-6
l=10e-6
spiceprefix=X
"
}
V {}
S {}
F {}
E {}
L 4 0 -30 0 -5 {}
L 4 0 5 0 30 {}
L 4 -10 -5 10 -5 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=NWell dir=inout sim_pinnumber=1}
B 5 -2.5 27.5 2.5 32.5 {name=bn dir=inout sim_pinnumber=2}
P 4 4 0 -5 -10 5 10 5 0 -5 {fill=true}
T {@name} 15 -28.75 0 0 0.2 0.2 {}
T {ddnwpsub} 15 -11.25 0 0 0.2 0.2 {}
T {w=@w l=@l} 15 6.25 0 0 0.2 0.2 {layer=13}
T {NWell} 5 -27.5 0 0 0.15 0.15 {layer=7}
T {bn} 5 18.75 0 0 0.15 0.15 {layer=7}
