* Kuscap top level, hand-written SPICE (the leaves are xschem schematics in cells/,
* netlisted by `make netlist` to build/xschem/).
* Ports: VDD VSS IBIAS (bench 1 uA in) VREF (bench mid-supply) IN (filter input,
* fed through the source impedance) CX (the emulated 2 nF node) OUT (buffered output).
*
* The OTRA's inner ground REF is the buffer's output, its copy of CX: this is the
* bootstrapped OTRA ground that keeps R1 free of signal at DC (architecture, choice 1).
* REF drives OUT through the output pole kuscap_out (RO into CO, about 2 kHz), which holds
* the stop band where the emulated capacitor fades (design note 13).
* kuscap_core joins the OTRA with its network (R1, R2, CL, Cs with RC, the body dummy CD) as one core,
* the cell that is later drawn as one layout.
* The port amplifiers' outputs VPO and VNO are joined here to what they drive, VP and VN
* (the loop benches build the core from its leaves and cut them apart).
.subckt kuscap_core VDD VSS IB_OTRA VREF CX O REF
xotra VDD VSS IB_OTRA P N O REF VP VP VN VN kuscap_otra
xnet CX O N P VREF VSS kuscap_net
.ends kuscap_core

.subckt kuscap VDD VSS IBIAS VREF IN CX OUT
xbias VDD VSS IBIAS IB_OTRA IB_BUF kuscap_bias
xcore VDD VSS IB_OTRA VREF CX O REF kuscap_core
xbuf VDD VSS IB_BUF CX REF REF kuscap_buf
xout REF OUT VREF VSS kuscap_out
xrs IN CX VSS kuscap_rs
.ends kuscap
