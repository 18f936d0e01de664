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
