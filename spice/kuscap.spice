* Kuscap top level, hand-written SPICE (the leaves are xschem schematics in cells/,
* netlisted by `make netlist` to build/xschem/).
* Ports: VDD VSS IBIAS (bench 1 uA in) VREF (bench mid-supply) IN (filter input,
* fed through the source impedance) CX (the emulated 2 nF node) OUT (buffered output).
*
* The OTRA's inner ground REF is tied to OUT, the buffer's copy of CX: this is the
* bootstrapped OTRA ground that keeps R1 free of signal at DC (architecture, choice 1).
* kuscap_core joins the OTRA with its network (R1, R2, CL, Cs with RC, the body dummy CD) as one core,
* the cell that is later drawn as one layout.
.subckt kuscap_core VDD VSS IB_OTRA VREF CX O OUT
xotra VDD VSS IB_OTRA P N O OUT kuscap_otra
xnet CX O N P VREF VSS kuscap_net
.ends kuscap_core

.subckt kuscap VDD VSS IBIAS VREF IN CX OUT
xbias VDD VSS IBIAS IB_OTRA IB_BUF kuscap_bias
xcore VDD VSS IB_OTRA VREF CX O OUT kuscap_core
xbuf VDD VSS IB_BUF CX OUT OUT kuscap_buf
xrs IN CX VSS kuscap_rs
.ends kuscap
