# Kuscap design notes

Each design failure met on the way: what failed, why, and the fix. Figures are
from the schematic at tt unless a note says otherwise; the runs named are the
make targets and benches of this repository.

## 1. A series pseudo-resistor with a floating inner node broke the operating point

What failed: the first port pseudo-resistor, two PMOS in series with their
gates on the inner node, left the operating point unsolved.
Why: the inner node had no DC path but the devices' off currents.
Fix: diode-connected PMOS in anti-parallel pairs, so every node of the
pseudo-resistor is a terminal of a conducting device (note 6 gives its size).

## 2. The buffer was five times too noisy, then unstable, then biased wrong

What failed (kuscap_buf, first cut): input noise 5 times over the budget; a
long input pair went unstable; a level shifter at the input cost headroom; a
single-cascode bias sink showed impact ionization at the top of the supply.
Why: small input and mirror devices (flicker noise); a long pair with its bulk
on VDD put a slow pole in the loop; the cascode saw most of VDD.
Fix: PMOS pair 1500u/4u (ng=30) with bulk on VDD, NMOS mirror 40u/120u, no
level shifter; a second cascode in kuscap_bias. Seen on the way: `set rndseed`
does not repeat a run in ngspice 45, `setseed N` does.

## 3. A pure integrator in the gain stage made CX an inductor

What failed: with the OTRA's gain stage a pure integrator, the emulated
capacitor turned inductive above about 2 kHz: the response notched and came
back to 0 dB near 40 kHz.
Why: two integrators in the OTRA loop (the charge-amplifier port and the gain
stage) leave a loop phase near -180 deg, so the emulated admittance resonates.
Fix: RZ in series with the Miller capacitor CC, a zero that makes the gain
stage integrator plus flat gain (RZ is 4 MOhm now, note 8).

## 4. Start-up compared the ramp with the wrong state

What failed: the start-up bench's operating point was solved with VDD at its
PWL value at t = 0, that is 0 V, so "the working state" was the unpowered one.
Fix: VDD is a flat PWL at full supply for `op`, and the ramp from 0 V is put in
with `alter` before the transient. The bench now also stops when that operating
point is not the working state (OUT at mid-supply, O with it).

## 5. Newton did not find the working state from ngspice's default guess

What failed: the operating point of the chain fell to ngspice's transient
fallback and stopped in a state with O at the rail (10 us of pseudo-transient
does not settle 20 pF charge amplifiers).
Why: the ports' TOhm pseudo-resistors and the nA-level currents make the
Jacobian badly scaled; from all nodes at 0 V, gmin and source stepping failed.
Fix: .nodeset of the signal nodes at mid-supply and of the gain stage's gates a
PMOS VSG below VDD (benches/chain.spice, benches/loop_fixture.spice), and
`itl1=1000 gminfactor=2`. Note 6 removed the worst cause, but the guesses are
still needed: with them taken out of the fixtures (a whole signoff run, by
hand), four benches fell to the fallback and otra_pm read 10.7 deg at slow_cold.

## 6. A TOhm element inside the OTRA loop: the operating point failed at corners

What failed: with abstol 1e-15 and reltol 1e-4 (thd, offset), the operating
point failed at tt in most mismatch samples, and at slow_cold it failed with
the default tolerances; a 1u/2u pseudo-resistor pair on each port.
Why: N's pseudo-resistor sat inside a loop of gain near 1e7 (O, R2, N, the
charge amplifier, the gain stage): Newton could not meet the tolerances there.
A 1u/2u pair conducts 32 times less near 0 V at ss, 0 C than at tt (DC sweep of
the pair alone, by hand).
Fix: no pseudo-resistor on N: R2 from O is N's DC path through the OTRA loop,
so CFN integrates and the gain stage sets VN. P's pseudo-resistor is two
anti-parallel pairs of 2u/1u PMOS in series (each pair sees half of the swing;
near 0 V at ss, 0 C the stack conducts twice as much as one 1u/2u pair).
The operating point now solves at every corner and in every mismatch sample
(signoff run) with ngspice's default reltol (1e-3): thd and offset keep
abstol 1e-15 (DR9), and at reltol 1e-4 six of the 30 mismatch samples still
fell to the transient fallback (their THD read up to 19 dB worse).

## 7. The OTRA loop was unstable while its margin read 100 degrees

What failed: the whole chain oscillated in a transient (the supply bench's deck
run by hand: O swung rail to rail) while otra_loop printed a
phase margin of 100 deg.
Why: the return ratio's phase fell through -180 deg at +19 dB near 100 kHz and
on to -440 deg at the crossover (500 kHz): the Nyquist plot encircles -1, and
the bench wrapped -440 deg to a healthy-looking -80 deg.
Fix (bench): both loop benches count the net crossings of -180 deg (mod 360)
while |T| > 1; a loop that encircles -1 prints pm_deg = 0. Run by hand on the
first cut's netlist, otra_loop now prints nyquist_net_crossings = 1 and
pm_deg = 0; the planted fault tests/faults/cs_bypasses_rc.patch (Cs wired past
RC) reads 0 deg at every corner in signoff run. Fix (circuit): note 8.

## 8. The OTRA loop crossed over beyond its own ports' bandwidth

What failed: the loop through R1, CX, the buffer, REF and Cs into P is flat
(about k Cs/Cf gm5 RZ = 21) above 200 Hz, so the loop crossed near 500 kHz,
past the port charge amplifiers' poles (1 uA tails: near 100 kHz, estimated
from gm and the load at VP).
Fix: RC = 2 MOhm in series with Cs (a single roll-off above 4 kHz; 20 kOhm in
series with Ceq), RZ from 10 to 4 MOhm, and 4 uA port tails (mirrors 16u/20u).
otra_loop now reads 71 deg at 30 kHz at tt (57 deg at fast_hot). RC is now the
largest single noise contributor (1.6 uV of 7.8 uV at tt, make dr2).

## 9. The guard well: a kit device signoff does not know, then a loop path

What failed: the plan's n-well guard under the resistor array, the kit's
ddnwpsub diode, stops every bench: signoff reports that the schematic has no
.subckt ddnwpsub (the kit defines it in diodes.lib, which signoff's corner
header does load). The kit's isolbox (isolated p-well) that signoff accepts has
about 62 pF of p-well to deep n-well junction (the model's area capacitance
times the array's area), so the guard lagged OUT above about 2.6 kHz through
its 1 MOhm, and the line's body current then reached N from REF with its own
phase: with it the OTRA loop had 35 deg at best (return-ratio runs by hand
while choosing RC and RZ; without the isolbox 48 deg).
Fix: no guard. The rhigh bodies sit on the substrate (VSS), and CD (2.18 pF of
cap_cmim, C_R2/2) at P draws the same common-mode current through P that the
line draws through N, so the OTRA's difference cancels it: Ceq reads 2.01 nF
(ceq bench) and the loop 71 deg. The buffer's load is its 5 pF and REF (DR5).

## 10. THD read -3 dB: the FFT was padded

What failed: thd printed -3.3 dB for a clean sine.
Why: ngspice padded the 2001-point record to 2048 with zeros, a step from the
1.65 V level that leaked into every bin.
Fix: thd and ceq take each harmonic by its own Fourier sum over exactly two
periods (2000 points every 20 us): -91.9 dB at tt (signoff run).

## 11. ngspice's per-device noise totals read 1.6 times high

What failed: the noise bench's five largest contributions (noise2's
onoise_total_DEVICE) added to more than the total: each rhigh unit read
2.19 uV where its own spectrum integrates to 1.35 uV.
Fix: tools/noise_top.py integrates each device's noise1 spectrum itself
(tests/test_noise_top.py); the total out_uv still comes from ngspice.

## 12. A schematic edit left a wire load on an unnamed net

What failed: dr4 read a 6 MOhm unit as 1.9 kOhm after the guard was removed.
Why: removing labels by name also removed O's label on the wire load CPO,
which xschem then put on a new net1.
Fix: the label is back, and the unit reads 6.00 MOhm again (make dr4); how the
floating net made the reading wrong was not traced. After an edit, grep the
netlists for `net[0-9]`.

## 13. The stop band came back above 3 kHz: the emulated capacitor fades

What failed: the review's .ac of the whole chain to 10 MHz read -5.0 dB near
40 kHz at tt (an ac run by hand to 10 MHz: -24.6 dB at 2 kHz, -28.5 dB at
3.2 kHz, -15.5 dB at 10 kHz, -5.0 dB at 40 kHz, -32 dB at 1 MHz).
Why: the impedance at CX, taken from a current injected at CX (run by hand),
is 2.0 nF with 15 to 19 kOhm in series up to 2 kHz, resonates near 3.2 kHz and
is inductive above (the N-port loop, O to R2 to N to the gain stage, crosses
near 4 kHz, below RZ's 8 kHz zero); above about 20 kHz the OTRA cannot emulate
at all: RC (2 MOhm) rolls Cs's current off above 4 kHz, so CX sees R1 into a
quiet O, R1/(R1 + Rs') = 0.75 of the input, until the buffer's input
capacitance (about 9 pF) takes over above 300 kHz.
Tried (ac runs by hand, tt): RZ 12 MOhm (+1.9 dB at 158 kHz: worse), CC
15 pF and 40 pF, a 0.6 to 2 uA gain-stage tail, a resistor of 2 to 10 MOhm in
series with CFN (the best -8.1 dB, with the 2 kHz row falling to 18.4 dB), a
real capacitor of 10 or 30 pF from CX to VREF (-4.6 and -4.0 dB: it resonates
with the inductive CX; 114 pF would be needed at 20 kHz).
Fix: a real pole after the buffer, the leaf kuscap_out: RO 1.5 MOhm rhigh from
the buffer's output REF to OUT, CO 50 pF to VREF (2.1 kHz; 1.9 kHz with the
5 pF load; first to VSS, which note 15 moved). REF, the buffer's feedback point and the OTRA's ground, stays
before RO, so DC accuracy and the bootstrap are unchanged. Hand runs of the
stop band (2 kHz to 10 MHz, smallest attenuation): 28.1 dB tt, 30.2 dB
slow_cold, 24.9 dB fast_hot (the ac bench, which also takes the band's 2 kHz
edge, reads 27.2, 29.2 and 24.2 dB: note 17); RO 1 MOhm gave 21.5 dB and
0.75 MOhm 19.1 dB at fast_hot. Cost: in-band noise 7.84 to 8.08 uV at tt (signoff sim noise: RO's
own 2.5 uV in rss), area 10 cap_cmim units (33,000 um2, may sit over the
resistor array), no current. The output impedance is now RO: the next stage
sees 1.5 MOhm with 50 pF on chip, which the datasheet states. The wideband
noise (0.5 Hz to 10 MHz) falls from 216 uV to about 20 uV (hand runs). The
resonance near 3.2 kHz (DR3's Re Y(CX) < 0 near 300 kHz) is still there; it
no longer reaches OUT.

## 14. Input steps starved the gain stage's tail

What failed: at slow_cold a 0.5 V step down at IN took the gain stage's tail
node CSG to 0.07 V (MTG out of saturation) and held it there while the input
stayed low; a step up drove O to 0.03 V for about 0.5 ms (hand runs of a step
deck).
Why: VP follows (1 + (Cs + CD)/CFP) = 2.1 times the input about its DC, and
the NMOS pair M5/M6 (40u/8u) needed 0.76 V of Vgs; the operating point at
ss, 0 C also puts VP about 0.2 V below P (fA leakage against the
pseudo-resistor's TOhm), which the step then takes from the headroom. O's
clipping on a step up is the topology's: O must move R1/Rs' = 3 times the
step.
Tried: CFP = CFN = 40 pF halves the excess swing but raised the in-band noise
from 8.0 to 9.3 uV at tt (the gain stage's noise reaches the ports as
s·CF·vn); a 3u/1u pseudo-resistor moved VP - P at ss, 0 C from -0.2 V to
-29 mV (abstol 1e-15 and 1e-16 agree) but the operating point then failed at
slow_cold in two benches, and 2.5u, 3.5u and 4u alternated between solving
and failing: kept 2u/1u.
Fix: M5/M6 160u/4u (weak inversion, Vgs near 0.6 V, the same 640 um2 of gate
for flicker): CSG's lowest point in the step at slow_cold rose from 0.07 to
0.17 V (hand runs). The gain stage's tail nodeset in the bench fixtures moved
to VDD/2 - 0.6 V with it.
Still failing: the step bench (benches/step.sp, abstol 1e-15) reads 27.6 mV
at slow_cold from the solved operating point, where VP sits 0.26 to 0.29 V
below P (the figure moves with reltol, not with abstol), and 432 mV from the
state after a supply ramp (signoff sim step). With the previous 40u/8u pair
the same deck read 0.18 mV. The row step_tail stays listed after these three
attempts; what would reach it is a DC path for VP that is both defined to a
few mV and linear (note 16), or a gain stage whose input range takes 2.1
times the input swing.

## 15. Ground ripple reached OUT through the R2 line's body

What failed: the review measured VSS ripple at OUT at -30 dB at 50 Hz.
Why: the rhigh bodies sit on VSS, while CD, which cancels the line's body
current at P, returned to VREF: the two ports saw different grounds.
Fix: CD returns to VSS, the node the line's body sees (in the layout, the same
substrate). Then the ripple bench (benches/ripple.sp) read 31.8, 28.0 and
37.5 dB at 50 Hz (tt, slow_cold, fast_hot): the new output capacitor CO
(note 13) returned to VSS, and above RO's pole OUT follows VSS (the loss
follows omega RO CO). CO now returns to VREF, the filter's signal ground:
the row holds at every corner, 45.1 dB at worst (slow_cold) and 53.9 dB at best at 50 Hz (signoff sim ripple; the worst of VDD held
to the bench ground and VDD riding on VSS).

## 16. THD at fast_hot: P's pseudo-resistor

What failed: THD read -60.6 dB at fast_hot against -90.2 dB at tt (met, with
a mechanism that could grow).
Why: the P port's pseudo-resistor conducts 32 pA at 0.25 V at ff, 70 C, a
nonlinear current straight into P that N, with no pseudo-resistor, does not
cancel. Shown by hand, as a diagnostic on a copy of the netlist: with the four
devices replaced by a linear 2.2 TOhm resistor, THD reads -90.9 dB at
fast_hot; with three anti-parallel pairs in series instead of two, -73.7 dB.
Not changed: a third pair weakens the DC path at ss, 0 C, where the operating
point is already the hard case (notes 6 and 14), and -60.6 dB is 14.6 dB
inside the row. The crossings run holds THD under the 30 mismatch samples at
fast_hot.

## 17. The stop-band figure skipped the band's first point

What failed: ac's first stop_db read about 0.6 dB too high.
Why: `meas ... max from=2000` starts at the first sweep point above 2 kHz
(2089 Hz at 50 points a decade), and the band's smallest attenuation is at its
2 kHz edge.
Fix: the interpolated 2 kHz value closes the band (benches/ac.sp).

## 18. The Nyquist count misleads at a port amplifier's cut

What failed: with VP cut, loop_tian counted one net encirclement and printed
0 deg for a chain that settles; with VN cut on the planted fault
tests/faults/cs_bypasses_rc.patch, which oscillates, it counted none and
printed 56 deg (runs by hand at tt).
Why: with a port's output cut, the rest of the OTRA loop can be unstable on
its own, so the return ratio there is not that of a stable open loop, and
the count alone says nothing.
Fix: benches/loop_port.spice takes the same return ratio and also kicks the
closed loop with 100 nA for 1 us in a transient: margins are printed only when
the kick decays (to under a tenth within 300 us), else pm_deg = 0. On the
planted fault both port benches print 0 deg; the circuit reads 55.2 deg at
worst (N port).

## 19. Layout: generator rings, head vias, a shared node, a false zero, MIM size

What failed, drawing the core's passives (layout/): (a) with the rhigh
generator's own guard ring, the pSD that is copied to EXTBlock covered the
ring's contacts: 144 Rhi.d errors; (b) the generator's Via1 and Metal2 on each
head gave M2.d minimum-area errors; (c) RZ and R2's first unit abut on O, so a
strap joined them and no wire left the row for O: LVS found O without two
resistor ends; (d) the first DRC script reported zero errors with no report
written: KLayout resolves a relative report path against the GDS's folder and
still exits 0; (e) Magic's cap_cmim generator clamps w and l to 30 um.
Fix: (a) `guard 0` and a drawn p+ ring 1 um clear, with only the resistors'
pSD copied; (b) `vias 0`; (c) a list of shared nodes that also leave the row
(O, n17); (d) `make drc` now runs signoff's own DRC check
(`signoff run signoff/kuscap_core.toml --only drc`) in place of that script; (e) the 57.7 um MIM units are painted directly (the kit's
limit is MIM.g, 5625 um2 a device).

## 20. Layout of the OTRA: empty device cells, misplaced devices, split nets

What failed, placing the OTRA's transistors (layout/otra.tcl): (a) Magic
wrote empty device cells and DRC still passed: a Tcl proc named `units` in
the script hid Magic's own `units` command, which the device generators call;
(b) devices landed off their places and overlapped: where `magic::gencell`
puts a device is not predictable; (c) LVS split PM and CSG into two nets each:
their gate tracks and source/drain tracks were in one row with no trunk
joining them; (d) an M5/M6 end dummy with its gate on VSS and both sides on CSG
stayed in the extraction as an extra device.
Fix: (a) the script's procs renamed; (b) each generated cell is selected, its
bounding box read and the cell moved to its place; (c) a trunk for each of
those nets; (d) the dummies' gates on CSG too, so that gate, source and drain
share one net and LVS drops them (about 160 um2 of gate on the tail node,
estimated as a pole near 7 MHz, not yet confirmed on the extracted chain).

## 21. Every row on the extracted core: not yet

What was tried: the core's three cut nets became pairs of ports of the drawn
core (O and OD, VP and VPO, VN and VNO, joined in spice/kuscap.spice), and
kuscap_core was listed in signoff/kuscap.toml with its layout, so that every
row would run on the extracted core (signoff sim of each bench, by hand).
What failed: (a) every loop bench's operating point fell back to gmin
stepping on the extracted core (three to six failed stepping stages in each
run's log); in that state otra_loop found no unity crossing at slow_cold, and
the port kick started from a drifting state (VP moved 0.24 V over 300 us with
no kick), so it printed 0 deg. The loop fixture guessed the nets on both sides
of each 0 V probe. (b) With the operating point solved (next paragraph), the
extracted core's return ratio at O at tt starts at +92 deg and 90 dB at 1 Hz,
where the schematic's starts at -93 deg and 120 dB, and the crossing count
reads -1. Not traced yet; the closed-loop rows read on the extracted core as on
the schematic (corner 153.8 against 153.0 Hz at tt, Ceq 2.0145 nF). (c) Each
transient corner on the extracted core took 4 to 5 minutes (startup, port
loops) against seconds on the schematic. The extracted core has 97 MOS (one
for each finger), 184 resistor segments and 1519 capacitors.
Fix so far: the loop fixture guesses one net each, on the load side of each
cut, and P and N; every loop run now solves its operating point with no
fallback, on the schematic (signoff sim of the four loop benches) and, for
otra_loop at tt, on the extracted core. The chain's fixture keeps its guesses of
the OTRA's inner nets (under their extracted names in benches/chain_core.spice):
with only the nets that both netlists share, startup's operating point failed
at slow_cold. kuscap.toml stays on the schematic
core with its estimated wire loads until (b) is understood and (c) fits CI;
the locked corner row runs on the extracted core (signoff/kuscap_core.toml).
Later: note 23 moves every row onto the extracted core.

## 22. The planted layout fault had to be a wiring slip

What failed: the first slips considered for the planted layout fault, one R1
unit moved to another place in the resistor row, and the A/B fingers of one
half of the M5/M6 pair exchanged, would pass: LVS compares connections, not
places, so a broken common centroid matches the schematic.
Fix: the planted fault is a wiring slip (tests/faults/layout_cf_tops_swapped.patch,
CFP's and CFN's top plates exchanged), which LVS catches; the array's matching
is held by the script's placement tables, read in review, and by the extracted
rows, not by LVS.

## 23. Every row on the extracted core

What failed: with kuscap_core listed with its layout in signoff/kuscap.toml,
otra_loop printed 0 deg at tt (a net Nyquist count of -1), where the schematic
core reads 70.2 deg (note 21, part b).
Why, as far as it was traced (hand runs of the bench deck at tt, both cores):
above 1 kHz the two return ratios agree (13.1 against 12.9 dB at 10 kHz, both
crossing unity once near 37 kHz). Below about 300 Hz they differ: at 1 Hz the
extracted core's T is 90 dB at +92 deg, the schematic's 120 dB at -93 deg. With
O cut and driven, the schematic's VP and VN hardly move (-145 and -107 dB of
the drive at 1 Hz), while on the extracted core both move together at -55 dB,
in phase: a common-mode path from O's driver to the port amplifiers' outputs.
The extracted core also sits in another state: VP - P is -100 mV at tt,
against -19 mV on the schematic (the same fA balance in the pseudo-resistor
that note 14 meets at slow_cold, moved by the drawn junctions). With O cut the
N port has no DC feedback (its only DC path is R2 from O), so the open loop's
state at low frequency is not defined, and a count of -1 is what a stable
closed loop needs if that open loop has one right-half-plane pole. The pole
itself was not found. The closed loop settles: a 100 nA, 1 us kick into O
decays to 6e-5 of its peak within 300 us.
Fix: otra_loop reads its margins as the port benches do (note 18,
benches/loop_port.spice): the smallest distance of T from -1 at any unity
crossing, printed only when the kicked closed loop settles. On the extracted
core it reads 66.4, 76.5 and 51.9 deg (tt, slow_cold, fast_hot); the planted
fault tests/faults/cs_bypasses_rc.patch, which oscillates, still fails
otra_pm (signoff run, faults).
Also: the estimated wire loads (cparasitic on P, N, O, CX and the OTRA's
inner nodes) were taken out of kuscap_otra and kuscap_net; the chain fixture
(benches/chain.spice) guesses the extracted core's net names, and the design
runs with plain ngspice use benches/design/chain_schematic.spice. Transient
benches take minutes a corner on the extracted core (1519 capacitors, one MOS
a finger): the step bench's runs were shortened from 45 and 95 ms to 35 and
50 ms (steps 15 ms apart, 15 ms after the ramp), 12 to under 5 minutes a
corner; signoff run of kuscap.toml took 23 minutes on 8 cores.
Moved by the layout: step_tail at slow_cold fell from 27.6 to 0.07 mV (from
the solved operating point; 934 mV from the ramped state), and startup_ports
rose from 286.6 to 373.8 mV: the drawn junctions put VP further from P at
ss, 0 C. Both stay listed (note 14).
Also failed on the way: DR2 through `signoff sim ... noise --schematic` stopped
with a .nodeset syntax error, since the fixture now guesses the extracted
core's net names, which the schematic core lacks. DR2 now runs benches/noise.sp
with plain ngspice on the schematic's fixture (make dr2), at tt and slow_cold.

## 24. The model: a reserved word, the wrong kit's models, a step at t = 0

What failed, building the Verilog-A model and its runs (model/kuscap.va,
tools/model_run.py, tools/ecg.py): (a) OpenVAF refused the flicker parameter
`inf` ("unexpected token"); (b) ngspice run by hand looked for its OSDI models
under the machine's default kit; (c) the ECG source's operating point used
its dc value 0 while the record starts at -29 mV, a step at t = 0 ("dc value
used for op instead of transient time=0 value"); (d) XSPICE's filesource
refused `ampscale`; (e) the record as a 50,001-point PWL ran 7 times slower
than as a table (a breakpoint at every point).
Why: (a) `inf` is reserved for parameter ranges in Verilog-A; (b) the kit's
.spiceinit reads $PDK, which the machine sets to another kit; (c) a PWL's dc
value is separate from its first point; (d) the parameter is `amplscale`.
Fix: (a) the parameter is `infl`; (b) the runs set PDK=ihp-sg13g2; (c) the
PWL file writes its first value as the dc value; (d) `amplscale`; (e) the
record goes through filesource, the PWL kept as an option (the same
ecg_err_pct, 0.43245 %, by both at tt with the typical defaults).

## 25. The model bench: ammeters at the output pole broke slow_cold

What failed: the model bench's transistor deck, with 0 V ammeters between the
buffer's output and the output pole and in series with the 5 pF load (to
fit ro and co in the chain), found no operating point at slow_cold (gmin and
source stepping failed), where the ac bench with the same guesses solves.
Why: not traced further; at ss, 0 C the operating point already needs
dynamic gmin stepping in the ac bench (notes 6 and 14), and the two extra
branches were enough to lose it. With only the ammeter at CX it solves.
Fix: ro and co are fitted on the kuscap_out cell alone (outpole.sp in the
model bench's run folder: Z = ro + 1/(j w co) at 1 kHz), as the model's
header says the cell run sets them.
Also: the bench's first .noise ran 10 points a decade and integrated 7.63 uV
at tt where the noise bench, at 40 points a decade, reads 8.11 uV: the same
40 points are used now (8.11 uV; the fitted model 8.09 uV).

## 26. Three of 300 offset samples started from ngspice's transient operating point

What failed: `make offset300` on the extracted core (signoff sim, 300
fixed-seed samples at tt) gave 297 samples within -0.79 to +0.27 mV and three
(59, 107 and 117) at +17.2 to +17.5 mV; the 3-sigma statistic over all 300
read -5.31 to +5.26 mV.
Why: in those three samples Newton, gmin stepping and source stepping all
failed, and ngspice started the transient from its own transient operating
point ("Transient op started" in each log); the chain had not settled from
that state after 20 ms. The figure is the simulator's, not the circuit's.
Nothing in the offset bench noticed.
Fix: the transient benches without an operating-point check of their own
(offset, thd, supply, ceq) run tools/op_check.sh as their post script, which
fails a run whose log shows the fallback; no run of the sign-off (every
corner and the 30-sample rows) shows it. Over the 297 samples that solved:
mean -0.199 mV, sigma 0.190 mV, mean +- 3 sigma -0.77 to +0.37 mV (from the
samples' logs). What makes those three operating points fail was not traced.

## 27. The corner script's test cases were simulation output in git

What failed: tests/cases/ held ngspice's own raw (ASCII and binary) and wrdata
files of the corner script's RC decks, about 140 KB, named *.raw.txt and
*.raw.bin so that the project's .gitignore of *.raw let them in.
Why: the cases were made once by the generator and committed like the noise
cases, which are short text written by their generator, not simulation output.
Fix: tests/test_corner.py runs tests/cases/make_corner_cases.py into a fresh
temporary folder when it loads (ngspice is a tool CI already checks for); if
the generator fails, the tests fail. Only the generator is committed.
Also: signoff run leaves out a bench that no row uses ("not run, as no row
uses them: psrr"), so make datasheet runs the psrr bench itself with signoff
sim before it writes the datasheet.

## 28. The port amplifiers' flicker noise missed DR1 and DR2

What failed: the OTRA alone (make dr1) put 11.5, 3.7 and 5.2 fA/rtHz into its
ports at 1, 10 and 100 Hz at tt, against DR1's 4.5; the P port amplifier's share
of the output noise (make dr2) was 2.54 uV at slow_cold, against DR2's 2 uV.
Why: at 1 Hz the N port amplifier's input voltage noise, which is flicker noise,
reaches N across R2 as vn/R2 (150 MOhm): 0.96 uV/rtHz at 1 Hz from each pair
device (80u/8u) and 0.74 from each mirror device (16u/20u) gave 6.4 and 4.9
fA/rtHz each. At 100 Hz the P port's vn drives Cs: the same devices again.
Fix: the pair M1/M2 of each port 480u/8u (16 fingers of 30u, six times the gate)
and the mirror M3/M4 16u/40u (the mirror's input-referred flicker falls as
1/L^2). Hand runs of the OTRA alone over pair and mirror sizes at tt (pair
320u/8u with a 16u/60u mirror: 4.42 fA/rtHz at 1 Hz; 320u/12u with 16u/80u:
3.73; 480u/8u with 16u/40u: 4.02) chose the last, which keeps the mirror short
enough for two rows beside the pair. make dr1: 4.02, 1.61, 3.35 fA/rtHz at
tt (OTRA alone), and in the chain 4.02, 1.62, 3.41 at tt and 2.95, 1.45, 3.53
at slow_cold; make dr2: P port 1.09 uV and N port 0.74 uV at slow_cold, and the
in-band noise at tt fell from 8.08 to 7.62 uV (schematic core).
Also failed on the way: the OTRA alone finds no operating point at slow_cold
with the new sizes (Newton, gmin and source stepping fail under every guess
and option tried, among them every node guessed at the chain's solved state),
while the chain solves. P's only DC path is the pseudo-resistor, which at ss,
0 C passes well under 1 fA with 0.8 V across it (a 30 s transient of the bench
left P where it started): the bench's Jacobian is singular to Newton's
tolerance. DR1 at slow_cold is therefore read in the chain
(benches/design/dr1_chain.sp: a test current into N, the OTRA's own devices'
share of the output noise over the run's gain, tools/noise_top.py --spot),
which agrees with the OTRA-alone bench at tt to 2 %.
Layout: a 60u finger leaves its middle more than 20 um from the ring's well
tie (KLayout's latch-up rule LU.a, 2 errors), so each pair is two rows of 30u
fingers, the second row's pattern the first's complement.
The chain's operating-point guesses for CSP/CSN and D1P/D1N moved with the
sizes (VDD/2 + 0.68 V and VDD/2 - 0.64 V, from the solved states at tt and
slow_cold).

## 29. Re Y(CX) below zero near 500 kHz (DR3): three attempts, none kept

What failed: the admittance at CX without the source path (make dr3) has a
negative real part from about 250 kHz to 2.2 MHz: -8.48 uS at 562 kHz at tt
(make dr3), and -10.04 and -6.42 uS near 500 kHz at slow_cold and fast_hot
(hand .ac runs; schematic core with the port amplifiers of note 28), against DR3's goal of at least 0 from 1 Hz to 10 MHz.
In the chain Rs and the source (about 28 kOhm) damp the node, so OUT does not
ring (dr3's step and the stop band hold), but a source of higher impedance
would see a negative resistance of about 100 kOhm.
Why (hand .ac runs of the schematic chain with 0 V probes in the R1 path and
at the buffer's input): three parts. (a) The R1 path, -7.5 / -9.3 / -5.3 uS:
O follows CX in phase and 12 times larger at 500 kHz, so R1 carries
(1 - 12)/1.5 MOhm. CD (2.18 pF at P) matches the R2 line's body current only
at low frequency; above a few kHz the line's capacitance hides behind its
6 MOhm units while CD stays on P, so VP/REF tends to 1 + CD/CFP = 1.11 while
VN/REF stays near 1, and the gain stage's flat gain above RZ's zero (about 49)
turns VN - VP into O. (b) The buffer's input, -3.5 / -4.6 / -2.7 uS near
1.4 MHz: its pair's gate capacitance bootstrapped by a follower that lags.
(c) Below about 80 Hz at fast_hot only, -6.1 nS: P's pseudo-resistor makes the
P port resistive below about 1 Hz while N integrates; Ceq at 1 Hz is then
1.38 nF at fast_hot (the ceq row, at 50 Hz, reads 1.79 nF).
Tried:
1. A damper at CX outside the core: rppd 50 kOhm in series with 10 pF of
   cap_cmim to VREF, and 48 MOhm of rhigh from CX to VREF for part (c). Re Y
   >= 0 at all three corners, but otra_pm fell to 40.6 deg at fast_hot (the
   damper's capacitance adds about 20 deg of lag at 5 to 50 kHz). Over 5,
   7.5 and 10 pF with 25, 50 and 100 kOhm the same trade: at 5 pF fast_hot
   keeps about 47 deg but slow_cold reads -1.3 uS. An RC shunt that gives
   12 uS at 500 kHz looks like at least 8 pF at 40 kHz, so no passive shunt at
   CX meets both rows.
2. CD's top plate moved from P to PCS (behind RC): the R1 part fell to -1.8,
   -1.2 and -3.5 uS, but CD's feed-forward is what gives the OTRA loop its
   phase near 35 kHz: otra_pm 32.7, 35.8 and 28.3 deg.
3. A 250 kOhm rhigh in series with CD inside the core, with a 40 kOhm and
   2.5 pF damper and the 48 MOhm at CX: -2.30, -1.68 and -2.67 uS (near 160
   to 500 kHz), every loop at least 49.6 deg; with 500 kOhm in series with CD,
   -0.85 to -1.77 uS and fast_hot otra_pm 47.5 deg. An RC damper at O instead
   of CX reached -2.6 uS at best.
None reaches 0 with every row held, so none is kept: each costs a core device
or 8 rhigh units at CX and still leaves a negative part. What would reach it:
a gain stage whose gain falls again above about 150 kHz without lag at 35 kHz,
or a second pseudo-resistor on N (removed for convergence in note 6) for part
(c). DR3 stays open in signoff/pending with these figures.

## 30. Newton's first solve from the guesses: skipped (noopiter)

What failed: with the port amplifiers of note 28, the operating point of the
extracted chain at slow_cold fell to ngspice's transient fallback in the
kuscap_core corner row (signoff run of kuscap_core.toml: "no -3 dB crossing
found", from a state with REF at 0.14 V), and with the guesses changed or
abstol at 1e-15 it solved or failed from one variant to the next (hand op-only
runs of that deck). Before the resize, three of the 300 offset samples of note
26 failed the same way.
Why: VP, VN, PM and CSG are held only by P's pseudo-resistor, which carries
fA. A trace of offset sample 59 (ngspice's debug output, op-only copies of the
sample's deck) showed dynamic gmin stepping reach gmin = 1e-12 cleanly and then
run out of its iterations (itl1 = 1000) in the last solve, without gmin, with
the chain already in its working state and only VP, VN, PM and CSG moving a few
mV an iteration; samples 59 and 107 needed up to 1500 iterations there and 117
up to 2000. Newton's first solve from the guesses alone failed in every sample
tried, and at slow_cold it is where the runs that ended in the fallback went
wrong. Better guesses only moved which samples failed.
Fix: `.options itl1=5000 gminfactor=2 noopiter` in the fixtures'
guesses (benches/guesses.spice, loop_fixture.spice, ripple.sp and the design
runs' chain_schematic.spice and dr1_chain.sp): no first Newton solve, gmin
stepping at once, and room for its last solve. The kuscap_core corner row at
slow_cold then solves (124.2 Hz), as do op-only runs of that deck at tt,
slow_cold and fast_hot (abstol 1e-12) and at slow_cold with abstol 1e-15. On the previous port amplifiers, the
offset bench with these options solved all 300 samples by gmin stepping (mean
-0.198 mV, sigma 0.191 mV; samples 59, 107 and 117 at +0.097, +0.097 and
-0.112 mV, against +17.2 to +17.5 mV from the fallback). tools/op_check.sh
still fails any run that falls back.
With the port amplifiers of note 28 (make offset300, extracted core, tt): all
300 samples solved by gmin stepping, none fell back; mean -0.123 mV, sigma
0.143 mV, mean +- 3 sigma -0.553 to +0.308 mV (samples from -0.482 to
+0.253 mV). The sign-off row's 30 samples (the first 30 seeds) give sigma
0.121 mV, 15 % under the 300-sample figure, where DR6 asks for 10 %: a sigma
taken from 30 samples has a standard error of about 13 %, so the gap is the
spread of 30 samples, not a fault of the bench; the row's limit (20 mV) is 36
times the 300-sample 3-sigma reach.

## 31. The out_of_reach lists named attempts in prose, not records

What failed: every signoff run of kuscap.toml since the rows step_tail and
startup_ports took out_of_reach printed "out_of_reach of step_tail: there is no
file M5/M6 160u/4u ..." as an error (covered by their pending rows, so the
verdict still read OPEN).
Why: signoff takes each out_of_reach entry as the path of an attempt's record;
the entries were one-line summaries of the attempts.
Fix: one record per attempt in doc/attempts/ (what changed, the runs and figures,
the outcome), named by both rows' lists. signoff run now prints each row as
"fail ... [open]" with its figure, and the error is gone.

## 32. OUT could not drive a switched sampler (review R8): an output driver

What failed: a 5 pF sampler reset to VSS, tracking OUT for 2 us at 1 kS/s
(benches/sampler.sp), read 155 mV below OUT's settled value at tt with the input at
the top of its range and 114 mV at the bottom (plain ngspice on the schematic, the
deck with the tt header and benches/design/chain_schematic.spice).
Why: OUT was the output pole's node, RO 1.5 MOhm into CO 50 pF; in 2 us RO returns
almost nothing, so the sampler took its share of the charge on CO and the fixed 5 pF
(5/60 of 1.9 V).
Weighed: a larger CO with a smaller RO would need about 19 nF for 0.5 mV; the pole
moved ahead of the buffer would move REF, the OTRA's ground, which stays.
Fix: the leaf kuscap_drv, a unity-gain two-stage amplifier from the pole's node PO to
OUT (spice/kuscap.spice): an NMOS pair 400u/8u on a PMOS mirror 12u/48u, a PMOS
common-source output 100u/1u on a 6 uA NMOS sink, Miller CC 3.0 pF with RZ 39 kOhm.
When the sampler pulls OUT down, CC pulls the output device's gate down with it and
M5 sources what the sampler takes at once. Bias: kuscap_bias has a new output IB_DRV,
a PMOS copy of its 1 uA (MP3). The bench's sampler is an extra switched 5 pF: the
fixture's fixed 5 pF stays, so every other row keeps the load it was judged with and
the driver settles 10 pF while the switch is closed.
Tried (the driver alone at tt with an ideal 1.5 MOhm and 50 pF before it, the same
sampler; runs by hand): RZ 20 kOhm with CC 3 pF read 38 deg and rang at 0.8 MHz
(1.0 mV at the end of the window); RZ 78 kOhm with CC 1.9 pF read 74 deg, but RZ kept
CC from holding M5's gate, the pair slewed the gate alone and the sampled value
overshot by 90 mV at slow_cold (0.75 mV at the end, in the chain); a pair 40u/80u
(strong inversion, more slew per crossing) gave 2.97 uV of its own noise against 1.6;
a 9 uA sink (63 against 54 deg alone) left the chain's operating point unsolved at
slow_cold with the input at the bottom ("Transient op started"), 6 uA solves.
Figures (plain ngspice on the schematic, benches copied with the tt, slow_cold and
fast_hot headers of benches/design/; tt, slow_cold, fast_hot):
sampler err_mv 0.259, 0.336, 0.212 (155 mV at tt before; `signoff sim signoff/kuscap.toml
sampler --corner tt` on the extracted core: 0.259 mV, the operating point solved); ac stop_db 27.0, 28.9,
24.1 dB; noise out_uv 7.77, 7.12, 9.12 uV (the driver alone gave 1.6 uV at fast_hot,
half of it the PMOS mirror's flicker); buffer_loop pm_deg 68.3, 72.3, 64.0 deg (the
REF buffer's loop 75.1, 77.3, 73.7, the driver's 68.3, 72.3, 64.0 with the switch
open); supply idd_ua 31.4 uA at tt (22.2 before).
Cost: 9 uA of supply (tt); noise from 0.5 to 250 Hz up about 0.13 uV at tt; the
wideband noise (0.5 Hz to 10 MHz) rises from about 18 to 78 uV at tt, since the
driver's white noise reaches OUT with no pole after it: the stretch row
noise_wideband (29 uV) no longer holds; area about 5,000 um2 of gate (the pair and
the mirror) and 2,000 um2 of cap_cmim.
OUT's source impedance is now the driver's closed-loop output impedance, low at the
signal's frequencies (estimated, not measured: 1/gm(M5), about 6 kOhm, divided by the
loop gain, about 1,400 at 1 kHz in the driver alone and falling as 1/f above), no longer 1.5 MOhm. The track
time needed is 2 us, the window tested; shorter windows were not run.

### 32a. The driver's wideband noise (noise_wideband): not yet met

What failed: noise.out_wide_uv (0.5 Hz to 10 MHz) reads 78.4 uV at tt and 74 uV at
slow_cold with the driver (limit 29 uV; 18 uV before it).
Why (a wideband .noise of the schematic chain at tt, 0.5 Hz to 10 MHz, tools/noise_top.py
on its spectra): the driver gives 70 uV of it, between 50 kHz and 5 MHz. RZ 40 uV (above
the loop's crossing M5 is diode-connected through CC and RZ, so RZ's noise reaches OUT
in full up to gm5/C(OUT), about 3.5 MHz), M1 and M2 27 and 26 uV, MT 22 uV and the bias
chain (MB, kuscap_bias's MP3, MP1, MN2) 14 to 18 uV each (the mirror M3/M4, 12u/48u, has
its pole near 160 kHz, below the 690 kHz crossing, so above it the tail's noise reaches
G unbalanced), M5 21 uV.
Bound: for a weakly inverted pair the in-loop noise is about kT·n(1 + mirror)/CC
whatever the pair's current, since the crossing gm1/CC has to stay near 0.6 MHz for a
2 us track to 0.5 mV; the output stage adds about kT·(n/2 + RZ·gm5)/C(OUT). Under 22 uV
for the driver needs some 30 pF in each (or a first stage whose Gm is a fraction of its
pair's gm, e.g. split cascodes), or a settling bandwidth the sampler does not allow.
Tried (plain ngspice on the schematic chain, the driver as a parameterised copy; the
driver alone with an ideal 1.5 MOhm and 50 pF before it for the loop gain):
- RF, rhigh 2 MOhm from MB's diode to the gates of MT and MS (their gate capacitance, a
  pole near 20 kHz): 78.3 to 70.6 uV tt, 67.3 slow_cold, 76.7 fast_hot, every other row
  unchanged at tt; but the sampler's operating point at slow_cold with the input at the
  bottom then failed ("Transient op started", 0.768 mV), with 1 and 2.7 MOhm too. Not kept.
- RF with a faster mirror (24u/24u), RZ 20 kOhm, CC 3.4 pF: 60.4 uV tt, 55.9 slow_cold;
  the sampler read 0.546 mV at fast_hot. Not kept.
- RZ 20 kOhm, CC 3.75 pF: 60.2 uV, sampler 1.48 mV at tt. RZ 0 with CC 6 to 9 pF (driver
  alone): 45 to 51 uV, 2.8 to 5.1 mV. 30 pF on OUT with 3 uA a side and CC 9 pF: 34 to
  42 uV, the loop rang (40 deg or less), 1.7 to 32 mV.
State: the driver is unchanged; noise_wideband stays missed (stretch row).

## 33. The start-up bench never saw a late bias; no row tried the unaided operating point

What failed: the start-up bench took its bias from the fixture's ideal 1 uA
source, which drives its full current at VDD = 0, so the chain always started
with its bias already there (review finding R12); and every bench found its
operating point with guesses and gmin stepping first (notes 5 and 30), so no row
asked whether ngspice's defaults, unaided, find the state that a supply ramp
reaches (R7).
Fix (benches only): benches/startup.sp runs the 100 us supply ramp twice, with
the bias as a PWL that follows the supply and with the bias held at 0 until 5 ms
and then stepped up in 10 us (105 ms run); its rows take the worse run, and each
run's figures are printed. benches/op_default.sp (row op_default, at most 5 mV)
solves op from fixture.spice alone with ngspice's defaults and compares V(CX),
V(O), V(VP) and V(VN) with the end of the same two ramps; a fallback to the
transient operating point, or an OUT more than 0.1 V off mid-supply, fails it.
Runs (signoff sim, extracted core, 2026-12-25): at tt the start-up rows hold
(settle_ms 1.19 ms following, 13.0 ms late, 8 ms after the bias arrives); at
slow_cold neither ramp settles: OUT ends 17.3 mV above mid-supply, O 63.5 mV
above OUT and VP, VN climb at 2.54 V/s at 100 ms (state_err_mv 81.0, settle_ms
at its 105 ms run length, port_err_mv 246.4); the same deck with the bias left
at its DC settles in 0.76 ms (a copy of the deck without the bias's alter, run
with ngspice at slow_cold). op_default reads
6.0 mV at tt (gmin stepping solved it; its VP and VN 6.0 mV above the following
ramp's end and 4.2 mV above the late one's, CX and O within 7 uV); at slow_cold gmin and source stepping fail, the
transient fallback leaves OUT at 1.233 V and VP at 0.073 V (err_mv 1690.8 mV) and
the bench ends with an error. At fast_hot the start-up rows hold (settle_ms 12.2 ms,
port_err_mv 90.5 from the late ramp) and op_default reads 91.0 mV: gmin stepping
solved it, and the late ramp leaves VP and VN 91.0 mV above the operating point's.
The circuit's fix is R7's DC path for the ports;
these rows miss until it is in.

## 34. The ports' DC path: a bias-set pseudo-resistor on both ports

What failed (review R7, R12, R13): P's only DC path was a diode-connected
pseudo-resistor (2u/1u, two anti-parallel pairs, wells on P and its inner node PM);
N had none. Near 0 V it conducts fA, TOhm at tt and far less at ss, 0 C, so fA set
VP's DC: VP - P -236 mV at slow_cold, the gain stage's tail at 8.9 mV in a 0.5 V
step (step_tail), startup_ports 206 mV, the chain's operating point unsolved with
ngspice's defaults at slow_cold, the start-up with a following bias unsettled at
slow_cold (note 33), and THD -60.6 dB at fast_hot from the one-sided nonlinear
current.
Why: a DC path that is a leakage balance is not designed: its conductance moves by
orders of magnitude with process and temperature, and only P had one.
Fix (cells/kuscap_otra.sch, layout/otra.tcl):
- Each port gets the same bias-set element: an NMOS on the port (MQNP, MQNN, 1u/4u)
  in series, through a middle node MXP/MXN, with a PMOS on the port amplifier's
  output (MQPP, MQPN, 1u/4u). Their gates GN and GP sit a replica's Vgs above and
  below REF (the ports sit at REF), so each device conducts at most a designed
  current and the pair is a resistor near 0 V that saturates beyond a few Ut.
- The generator draws no current from REF: a follower from REF (MLTA, 1u) and a
  diode 100 times wider at the same 40 nA (MLTB) put TB at REF - nUt ln(100), and
  the replica diode MLTC (100u/4u at 40 nA) above TB gives GN; MLUA..MLUC mirror it
  for GP. 0.24 uA in all.
- The old diode pairs stay as a guide, now on both ports (MRAP..MRDP, MRAN..MRDN,
  4u/1u), with the element's middle node as their inner node (so the path has no
  node held by fA alone) and their wells on VP and VN, the port
  amplifiers' driven outputs: no well on P, N or the middle nodes. Near 0 V they
  carry fA; beyond the signal swing they carry nA and keep the operating point (and
  any start-up) from resting where the bias-set element is saturated.
Figures:
- One port's path alone, DC sweeps of VP - P from -0.3 to +0.3 V with P at REF
  (plain ngspice; build/scratch): the bias-set element alone 3.6, 2.8 and 4.4 pS
  near 0 V at tt, ss 0 C and ff 70 C, saturating at +0.64 pA and -0.09 to -0.19 pA
  (a corner near 0.03 Hz with CFP; 4kT G = 0.25 fA/rtHz, against R2's 10 fA/rtHz).
  With the guide: 6.1, 2.9 and 120 pS near 0 V, and at -0.275 / +0.275 V -53 /
  +32 pA (tt), -8.3 / +1.9 pA (ss 0 C), -1.23 nA / +0.64 nA (ff 70 C): at ff the
  P-side guide devices' p+ on P forward-biases into their well on VP when VP falls
  below P. The N port carries the same current, so it cancels in I(P) - I(N).
- Extracted core, signoff sim: the operating point solves with ngspice's defaults
  and no guesses at tt, slow_cold and fast_hot in the ac and op_default benches;
  step_tail 200.7 mV at slow_cold
  (was 8.9); startup at slow_cold met with both ramps (settle 0.74 ms following, 11.1
  ms late; ports 41.8 mV); THD -74.1 dB at fast_hot (was -60.6); otra_pm 80.0,
  port_p_pm 64.1, port_n_pm 54.3, buffer_pm 72.3 deg and ripple 42.7 dB at
  slow_cold, those with no guesses.
- ac bench (.ci/run, extracted core): Ceq at 1 Hz 2.016, 2.236 and 1.823 nF and the
  parallel loss gp at 1 Hz +0.28, +0.20 and +0.33 nS at tt, slow_cold and fast_hot,
  against 1.38 nF and -4.8 nS at fast_hot before: P's pseudo-resistor made P's port
  resistive below about 1 Hz while N integrated; now both ports carry the same path,
  so their transimpedances stay equal and Ceq holds down to 0.5 Hz (1.840 nF there at
  fast_hot). THD at fast_hot -74.4 dB (thd row), the guide's nonlinear current
  cancelling between the ports.
- The transient benches solve the operating point first and set their transient
  options (reltol, abstol, gear) after it, so the transient starts from that solution.
- The fixtures keep their guesses and `.options itl1 gminfactor noopiter`
  (benches/guesses.spice, loop_fixture.spice, ripple.sp). A whole signoff run with
  every fixture stripped of them (signoff run signoff/kuscap.toml, extracted core)
  lost the operating point (ngspice's transient fallback, caught by op_check) in 7 of
  the 30 offset samples and 7 of the 30 THD samples at tt, 1 of the 30 ac samples, the
  sampler at tt, the model bench at slow_cold, and otra_loop and port_n_loop at
  fast_hot (0 deg: the kicked loop started from that state); with them back, every
  one of those runs solves (signoff sim: offset 30 samples, mean +- 3 sigma -0.57 to
  +0.93 mV; otra_pm 55.9 and port_n_pm 51.4 deg at fast_hot; sampler 0.259 mV at tt;
  model_corner -0.10 % at slow_cold). The next whole run (.ci/run on a clean clone)
  then lost the operating point at slow_cold in two benches that had solved without
  the guesses: step (so it includes benches/fixture.spice, without them: 200.8 mV at
  slow_cold, signoff sim, every corner solved) and sampler, whose operating point was
  solved with the input at the top of its range (it is now solved at mid-supply and
  the source moves to its level in 0.5 ms: 0.215 to 0.346 mV, signoff sim, every
  corner). op_default and step run without guesses; so do the design runs of
  benches/design/ (schematic core) at tt and slow_cold.
Tried on the way (plain ngspice on the schematic chain, build/scratch):
- The bias-set element with the old guide (2u/1u, wells on their own nodes, inner
  node PM of its own): solved at every corner; after a 100 ms ramp VP - P sat -21 mV
  at tt, as it does with the kept guide. With no guide at all the operating point
  failed at ss 0 C and ff 70 C.
- Guide wells on VDD: reverse-biased, the guide no longer guides, and its junctions'
  leakage at ff 70 C (0.7 to 1.7 pA) exceeded what the element carries.
- Guide 2u/1u with wells on VP: solved on the schematic at every corner, but on the
  extracted core at slow_cold Newton and both steppings failed; 4u/1u solves there.
- A test-deck slip that cost several runs: in ngspice `w={x}u` is not x microns (the
  unit after a brace expression is not applied), so those devices were metres long or
  wide and their currents meaningless; sizes in decks are written out.
Also (review R14): OD's track in the top channel ran beside P's (25.2 fF from P
to OD against 0.97 fF from N, extraction); the channel's order is now VSS OD VP P N
VN, so P and N see the same neighbours: 0.54 and 0.78 fF (make lvs).
Cost: 18 devices, the core 53 um taller (595 x 395 um, 235,800 um2 from signoff's
figure), 0.24 uA.
Still open: op_default. The element's corner (0.03 Hz) is what keeps the port quiet,
and it also leaves whatever offset a supply ramp puts between VP and P for seconds:
after 100 ms the ramps end 4 to 97 mV from the operating point (signoff sim
op_default, extracted core; the late bias worst). Three attempts at a faster settling
(doc/attempts/opdefault_*.md: a start-up boost, a softer boost, a stronger element)
lost the operating point at ss 0 C or moved the OTRA's balance; the row stays in
signoff/pending with its figures.
Also failed since (make design, schematic core, no guesses): dr4 on the extracted core,
whose deck holds every port of the drawn core with a source, finds no operating point
with the defaults (it did with `itl1=5000 gminfactor=2`, a diagnostic not kept): listed;
and dr3's step deck, with `reltol=1e-4` set after the operating point, lost the
transient's own operating point, so it sets `abstol=1e-15` after it, as the step bench.

## 35. A common-mode servo of the ports for op_default (attempt 4, not kept)

What failed: op_default (the operating point with ngspice's defaults against the state
100 ms after a supply ramp, at most 5 mV) stays at 91.8 / 53.2 / 97.2 mV; three
attempts on the bias-set element (note 34) did not move it.
Why: the offset a ramp leaves is common-mode charge on CFP and CFN (VP and VN off by the
same amount, CX and O within 0.05 mV). The ports' common mode swings with the signal
(VP = REF - Q/CF, about 0.25 V at 50 Hz), so any path that removes it must have its
corner well under the band, and then it cannot clear a start-up offset within 100 ms
unless it is switched: fast at start-up, off after.
Tried (doc/attempts/opdefault_4_cm_servo.md, schematic, plain ngspice): a servo that
senses VP + VN against P + N and feeds equal currents into P and N. Always on (37 pA
copies) it meets the row at the three corners (0.61 / 0.23 / 1.66 mV) but puts its
corner near 8 Hz and takes noise_hot to 10.21 uV; boosted only at start-up by a node
coupled up from VDD, it meets the row at a corner where the operating point solves
(1.87 mV at ff 70 C), but ngspice's defaults then failed at tt and ss 0 C, and the
variants tried moved that outcome between corners and decks with no design reason.
Fix: none kept; the circuit is that of note 34 and op_default stays listed with four
attempts (out_of_reach in signoff/kuscap.toml).

## 36. The model could not fail its corner row and missed the stop band (review R11)

What failed: the model bench fitted ceq from Y(CX) at the transistors' own -3 dB corner
and then compared the model's corner with that corner (model_corner 0.041, 0.056,
0.023 %: by construction), and model_ecg compared the model with an ideal filter at the
model's own corner. Against the transistors' own .ac the model missed the stop band:
re-measured on the current circuit (the landed bench by `signoff sim signoff/kuscap.toml
model` at each corner, its model's .ac against a 0.5 Hz to 10 MHz .ac of its
transistors.sp run by hand), the largest gap from 0.5 Hz to 1 MHz was 25.5, 20.1 and
34.8 dB near 50 to 60 kHz (tt, slow_cold, fast_hot), the phase up to 179 deg apart; at
20 kHz the model read -50.5, -49.7 and -52.1 dB against -29.5, -32.1 and -27.1 dB.
Why: the model's CX was ceq behind rf, a resistor of about 14 kOhm above 5 kHz, so CX
fell to rf/(rs + rf); the transistors' CX passes the emulated capacitor's series
resonance (3.5 to 4.5 kHz, the OTRA loop's crossing), is inductive above it and rises
to -5.5 dB near 50 kHz, where R1 carries (V(CX) - V(O))/R1 with O swinging several
times CX and then quiet (R1's feed-through; O's resonance near 400 kHz is DR3's negative
Re Y, note 29), and above 300 kHz 8.9 pF at CX (the buffer's input; the model had 50 fF)
takes it. The model also had no buffer or driver bandwidth (-1.8 and -3.6 dB at 1 MHz
at tt), no body capacitance on Rs (0.7 dB and 24 deg at 1 MHz) and its output pole
missed the driver's input, 2.8 pF on PO (0.5 dB above 10 kHz).
Tried (model bench's records, fits by hand in Python): the emulated capacitor as rf with
an inductance and a resistance across it (four parameters by least squares) left 2.5 to
3.5 dB at CX near 150 to 500 kHz; the buffer and the driver as plain second-order
sections left 0.5 to 1.5 dB. In the bench: an unconstrained rational fit put a pole of
the driver's response in the right half plane at slow_cold (+31 MHz), and sections whose
outputs held a derivative of a state stopped the ECG transient at fast_hot (timestep too
small at 1 us).
Fix (model/kuscap.va, tools/model_bench.py): nothing is fitted to OUT over the source or
at the corner. ceq is Y(CX) at 10 Hz, gp Re Y(CX) at 1 Hz carried with its sign (+0.28,
+0.20, +0.33 nS; the model no longer floors it), cpar what is left at CX at 3 MHz, rs and
its body capacitance from the kuscap_rs cell alone (rsalone.sp), ro and co from the
kuscap_out cell alone and the driver's input capacitance from V(REF)/V(PO) at 20 kHz.
The emulated capacitor is I = s ceq E(s) V(CX), E five zeros and six poles fitted to
1 - V(O)/V(CX) and Y(CX) from 1 kHz to 3 MHz with s ceq E(s) tending to 1/r1 (R1's
feed-through, r1 from 100 Hz: 1.49, 1.99, 1.01 MOhm); its lowest pole pair is the fade,
3.82, 3.51 and 4.51 kHz with Q 1.25, 0.86 and 2.09. The buffer's and the driver's
closed-loop responses are two zeros and three poles each, from V(REF)/V(CX) and
V(OUT)/V(PO) from 10 kHz to 3 MHz. The fits hold the denominator as stable factors
(the bench fails if a pole is not in the left half plane) and the sections' outputs are
algebraic in their states and input. The new project row model_ac holds the model's OUT
over the source against the transistors' from 0.5 Hz to 1 MHz at 2 dB.
Figures (`signoff sim signoff/kuscap.toml model --corner C`, one corner at a time, tt,
slow_cold, fast_hot): model_ac_db 0.93, 0.97 and 1.01 dB (at 832 kHz, 832 kHz and
2.5 kHz), model_phase_deg 4.1, 3.5 and 6.2 deg; model_corner -0.87, -0.48 and -1.16 %
(now a prediction: near the corner the model's capacitance is 0.1 to 0.3 % below the
transistors', whose Ceq rises from 10 Hz, and its series resistance, E's first-order term
set by the fit above 1 kHz, reads 19.5 kOhm at tt where the transistors show 14 kOhm);
model_ecg 0.34, 0.41 and 0.25 %; ecg_vs_transistors_pct, the ECG record through the model
against the same record through the transistors' own .ac (spectrum times H), 0.046,
0.039 and 0.040 %. That last figure is set in the ECG's band, below about 150 Hz: the
old model, fitted at the corner, reads 0.029, 0.044 and 0.022 % on it (by hand from the
landed bench's records), the ideal filter at the model's corner 0.35, 0.42 and 0.25 %, and
the method's own floor (the model's transient against its own .ac the same way) 0.015 %.
model_noise_uv 7.82, 7.16, 9.20 against the transistors' 7.79, 7.14, 9.18 uV.
Cost: 14 internal nodes in the model; the bench takes about 30 s a corner (23 s before)
and needs numpy (.ci/run installs it). Not run: `signoff run` whole, the clean-clone
.ci/run, `make datasheet` (doc/datasheet.md still holds the old model's parameters) and
the planted faults on the new bench.

## 37. The ports' charge reset at start-up, and a DC path with no junction on the port (op_default, startup_ports)

What failed: op_default, the operating point with ngspice's defaults against the state
100 ms after a supply ramp, stayed at 91.8 / 53.2 / 97.2 mV (tt / slow_cold / fast_hot,
.ci/run 2026-12-26) after four attempts (notes 34, 35; doc/attempts/opdefault_*.md), and
startup_ports missed at four crossings (112 to 189 mV, make crossings 2026-12-26): a
supply ramp or a late bias leaves common-mode charge on CFP and CFN that only the
0.03 Hz DC path removes. A fifth look (plain ngspice on the schematic chain, decks
derived from the op_default bench, build/scratch, not committed) found a second cause:
at ss, 0 C the operating point itself had VP - P = +5.8 mV and VN - N = +5.7 mV, set by
the n+ junction of the element's NMOS (MQNP) on P leaking to the substrate, about 20 fA
against the element's 3 pS (with MQNP's body tied to P, an operating-point-only check,
2.6 mV). A reset that lands VP = P would still have missed by that.
Fix (cells/kuscap_otra.sch, layout/otra.tcl):
- The DC path: both devices PMOS, 1u/10u, MQAP on P and MQBP on VP (MQAN, MQBN on N),
  gate GP, wells on VP (VN): every junction on P and on the middle node has VP - P
  across it, near 0 V. The GN generator (MLTA..MLTS, 120 nA) is gone; MLUA, MLUB, MLUC
  have their wells on their own sources, as the element's devices, so the replica ratio
  holds without body effect (with the wells on VDD the replica's body effect put GP
  0.93 V below REF at ss, 0 C, the element nearly a short, O 35 mV above CX). One port's
  path alone (DC sweeps, ideal generator currents, VP - P from -0.3 to +0.3 V): 18.6,
  17.1 and 128 pS near 0 V at tt, ss 0 C and ff 70 C (the guide sets the last, as in
  note 34), corners near 0.15, 0.14 and 1.0 Hz with CF, on both ports alike; at -0.3 /
  +0.3 V -127 / +707 pA (tt), -83 / +1238 pA (ss 0 C), -2.1 nA / +471 pA (ff 70 C).
  The length: 1u/4u gave 47 pS at tt (a 0.37 Hz corner); 1u/40u (5.8 and 4.2 pS) left
  the operating point at ss, 0 C with VP - P = 6.5 mV on the extracted core (the
  resistors' substrate terminals draw tens of fA from P and N, on both ports alike), and
  op_default read 7.0 mV there (signoff run, 2026-12-26); in the same operating-point
  deck 1u/20u gave 2.7 mV and 1u/10u 0.94 mV.
- The reset: for about 25 ms after the bias arrives, MSP and MSN (PMOS 1u/4u, wells on
  VP and VN) put the same resistance across CFP and CFN. Their gate G is GR, the gate of
  a replica diode MGR (1u/4u, source and well on REF) at MIR's 0.3 nA, so each switch is
  a resistor of the order of 100 MOhm near 0 V whatever the corner; then RB falls, the
  pass MGP opens and MGK holds G at VDD. The timer: MTA (40 nA from IB), the diode MTB,
  MTC (about 0.1 nA) discharging CT (1.35 pF MIM from T to VDD, drawn 60u x 15u in its
  row), two inverters (MI1P/MI1N long, MI2P/MI2N). At DC: T at VSS, Y at VDD, RB at VSS, G
  at VDD, every node of the reset on a strong path. The timer starts only when the bias
  is there, so a late bias gets its own 25 ms.
Why the ports together: a switch across CFP alone made the OTRA emulate a
frequency-dependent negative resistor (a resistive P port and an integrating N port give
O - REF proportional to s^2), and the chain oscillated rail to rail during the reset (O
from 0.04 to 3.29 V, about 3 ms a period, at tt; switches 1u/1u to 1u/64u alike); on the
release VP - P was left between -150 and +380 mV. With equal switches on both ports the
OTRA still emulates its capacitor (only the ports' equality matters), and what is left at
the release is O's offset during the reset, the gain stage's offset times R2/Rsw, moved
onto CX: with the switches' gates at VDD (1u/64u) O sat 27 mV above CX and VP - P was
left at -6.2 mV (1u/4u: -150 mV); hence the replica-set gate, Rsw near R2.
Tried on the way (same scratch decks):
- the replica's diode straight on G with its well on REF: once G went to VDD, its p+
  forward-biased into that well, G sat at 2.77 V and VP and VN climbed together at
  0.9 V/s at ss, 0 C: MGR now sits behind the pass MGP and stays biased;
- a PMOS pass (gate Y): its channel sits near 1 V, too weak at ss, 0 C (the following
  ramp left 10.7 mV): the NMOS pass MGP, gate RB;
- CT as a MOS capacitor: the hv gate oxide gives 0.56 fF/um2 (.ac of the device), a
  third of the MIM's; a PMOS one (gate T, well VDD) is in depletion at the ramp, T
  started at 2.1 V at ss and the reset ended after 5 ms; an NMOS one charged by a PMOS
  copy lost the operating point at ss, 0 C with ngspice's defaults: the MIM stays.
- MIR 1u/2u (1.25 nA): the reset left VP - P at -1.2 mV (O 3.7 mV above CX at ss, 0 C);
  1u/8u (0.3 nA) puts the switches nearer R2.
- MI2P, MI2N, MGP and MGK 1u/1u: the release edge took nanoseconds, and the start-up
  bench's late ramp stopped on it at slow_cold (ngspice: timestep too small at 25.84 ms,
  "trouble with node ibias"; signoff sim of the crossings' startup bench); with MI2P/MI2N
  1u/10u and MGP/MGK 1u/4u the same deck (its extracted netlist edited) ran through, and
  the redrawn core meets the start-up rows there (signoff sim: settle 10.49 ms, ports
  0.58 mV).
- A run with every fixture stripped of its guesses and options (signoff run, extracted
  core, stopped after the offset bench): 9 of the 30 offset samples at tt fell back to
  ngspice's transient operating point (out_mv 17.7 and 18.7 mV among them): the
  fixtures keep benches/guesses.spice; op_default, step and the design runs do without.
Layout on the way (layout/otra.tcl): the first cut kept otra_top at 377 um; the three new
rows pushed the OTRA's last rows onto the MIM array's lanes and CT onto the loose cap CL
(LVS: the ports VDD and O shorted); otra_top is now 400 um and CT sits at the N side's
outer end of its row. Then LVS found UB, T, Y and RB in two pieces each: a net that is
both a gate (track above its row) and a source or drain (track below) is joined only
through a channel trunk, so those four got trunks. The step bench, whose ramped run now
passes the reset, ran past signoff's 30-minute default at slow_cold in a whole run
(about 25 to 30 minutes a corner): signoff/kuscap.toml gives it 60.
Seen on the way: what sets VP - P at the operating point is a balance of tens of fA
against the DC path's conductance (6.5, 2.7 and 0.94 mV at ss, 0 C for 1u/40u, 1u/20u,
1u/10u, extracted core), and ngspice finds it only to its tolerance there: the same deck
with reltol 1e-4 read 8.3 mV for 1u/40u, and with reltol 1e-5 and abstol 1e-16 it found
no operating point. The reset lands at VP = P; op_default compares that with the
operating point, so the DC path's conductance, not the reset, sets its floor.
Figures (.ci/run on a clean clone at f776f0a, 2026-12-26, extracted core; tt / slow_cold
/ fast_hot): op_default 0.73 / 2.88 / 0.03 mV (limit 5; 91.8 / 53.2 / 97.2 before);
startup_ports 0.90 / 0.58 / 0.26 mV (93.9 / 41.7 / 97.1 before), startup 9.9 / 10.5 /
9.2 ms (the late ramp); step_tail 436 / 231 / 733 mV; THD -91.0 / -91.1 / -77.8 dB (-74.4
at fast_hot before); Ceq at 1 Hz 2.017 / 2.237 / 1.822 nF and at 0.5 Hz 2.028 / 2.242 /
1.837 nF, gp at 1 Hz +0.28 / +0.20 / +0.32 nS; noise 7.80 / 7.15 uV, noise_hot 9.18 uV;
offset -0.55 to +0.82 mV (mean +- 3 sigma, 30 samples); otra_pm 70.4 / 81.1 / 55.9 deg,
port_n_pm 52.9 / 54.3 / 51.3 deg; both configurations SIGNOFF PASS. The startup bench at
the eight crossings (signoff sim of sweeps/crossings.toml, outside CI): startup_ports 0.26
to 1.00 mV and settle at most 11.1 ms at ten of the eleven corners, but at ss, 0 C, 3.6 V the following ramp stopped at 25.56 ms, the
reset's release (timestep too small, "trouble with node ibias"), as at slow_cold before
the softer edges: listed in signoff/pending (crossings). On the schematic core (make
prelayout) op_default at tt stopped the same way at 22.04 ms (review-R9). Tried after
the clean-clone run, not landed (no time left for another): the same ss_cold_3v6 deck with
its extracted netlist edited to MGP and MGK 1u/20u (a slower G edge) ran its following
ramp through (ports 0.63 mV, settle 0.74 ms); the next cut should take that and rerun
the crossings and the schematic runs.
Cost: 14 devices added (MSP, MSN, MTA, MTB, MTC, CT, MI1P, MI1N, MI2P, MI2N, MIR, MGR,
MGP, MGK) and 5 removed (MLTA..MLTS); the core 262,360 um2 in signoff's figure (the
clean-clone run; 235,800 before this note), 23 um taller and 31 um wider: three rows in
place of two, the timer's MIM in its row, and two more trunks in the channel (GR, TA1,
T, Y, RB, UB and G against TA, TB, GN, UA, UB); current: MTA's 40 nA, MIR's 0.3 nA and MTC's 0.1 nA against
the GN generator's 120 nA, and a crowbar current through MI1P/MI1N once at start-up,
while T passes their threshold (not measured); noise: the element's 4kTG is 0.55 fA/rtHz at 18.6 pS (R2: 10 fA/rtHz),
the off switches none (noise 7.80 uV at tt against 7.79 before).
