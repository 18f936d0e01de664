# Kuscap

Kuscap is a grounded capacitance multiplier in IHP SG13G2 (sg13_hv MOS, 3.0 to
3.6 V, 0 to 70 C) that emulates 2.0 nF from 20 pF of cap_cmim with one
Operational Trans-resistance Amplifier (OTRA), Km = R2/R1 = 100, and the 160 Hz
low-pass ECG channel filter that it completes: a series resistor Rs into the
emulated capacitor, buffered to OUT. Zin = Z1·Z3/Z2 with Z1 = R1, Z2 = R2,
Z3 = Cs, so Ceq = Cs·R2/R1; with charge-amplifier ports the feedback capacitors'
ratio enters too, Ceq = Cs·(R2/R1)·(CFN/CFP), so the R1/R2 array and the CFP/CFN
pair are the two matched sets (review R15).

The whole chain runs on transistors at every corner with its core (the OTRA,
the R1/R2 array, Cs and their companions) extracted from its Magic layout
(DRC-clean, LVS-matched); a Verilog-A model, fitted at each corner from those
runs, carries the chip-level records. The datasheet is doc/datasheet.md.

## Block diagram

```
 src 10k      Rs 487k (kuscap_rs)   CX                  REF   RO 1.5M  PO          OUT ── 5 pF
 ──/\/\/── IN ──/\/\/────────────────┬──────────[BUF +]──┬──/\/\/──┬──[DRV +]──┬──
                                     │   R1      [BUF -]──┤          ── [DRV -]──┘
                                     └─/\/\/── O         │  CO 50 pF │  (kuscap_drv:
                                               │         │  to VREF  │   unity gain)
                                               │         │  (kuscap_out)
          VREF ──||── PCS ─/\/\/─ P ┌────────┐ │         │ REF: the OTRA's
          Cs 20 pF       RC 2M      │  OTRA  ├─┘         │ inner ground
          VSS  ──||───────────── P  │        │ O         │
          CD 2.2 pF (body dummy)  N │        │ REF ──────┘
                     ┌──────────────┤        │
                     │              └────────┘ (kuscap_otra: two charge-amplifier
          O ──/\/\/──┘                          ports, differenced into a
          R2 = 25 rhigh units, CL across 17     common-source gain stage)
          R1 = 4 units; 1.5 and 150 MOhm (kuscap_net); bias: kuscap_bias
```

kuscap_core (spice/kuscap.spice) joins the OTRA with its network; kuscap is the
top level with ports VDD VSS IBIAS VREF IN CX OUT. The buffer's output REF is the
OTRA's ground and drives the output pole kuscap_out (RO into CO, 2.1 kHz, node PO):
where the emulated capacitor fades, above a few kHz, that real pole holds the stop
band (doc/design-notes.md note 13). The output driver kuscap_drv, a unity-gain
two-stage amplifier, copies PO to OUT, so that OUT charges the next stage's
switched 5 pF sampler, reset to VSS before each 2 us track (row sampler; note 32):
OUT's source impedance is the driver's closed-loop output impedance, not RO. A sampler
that arrives above OUT (reset to VDD, or holding a higher sample) fails to settle to
0.5 mV within a 2 us track. The leaves are xschem
schematics in cells/, each device's size with its reason beside it. All MOS
are sg13_hv; their junction areas and perimeters are left at 0, which the kit's
models take as "compute them from w and ng" (a kit fact from the project's
tool notes, not checked here). The core's wires come from its extraction; the
buffer's schematic keeps its estimated wire loads (the kit's cparasitic).

The four techniques of the plan are in this cut: the OTRA's ground is the
buffer's output (REF = OUT), so R1 carries no signal at DC; Rs is rppd while R1
and R2 are rhigh; R2 is netlisted as its 25 units, a line, with CL sized on it;
and the ports carry no quiescent current (charge amplifiers: Cf = 20 pF). Each
port's DC is set by the same designed element (notes 34 and 37): a bias-set
pseudo-resistor, two PMOS in series from the port to its amplifier's output with
their wells on that output, whose gate a generator referenced to REF holds a
replica's Vsg below the port, 18.6 and 17.1 pS near 0 V at tt and ss, 0 C (a corner
near 0.15 Hz with CF), with diode pairs beside it as a guide beyond the signal swing (at
ff, 70 C the guide sets 0.13 nS, 1.0 Hz; on both ports alike, so Ceq holds; DC sweeps of
one port's path alone in plain ngspice, kit models, design note 37). For
about 25 ms after the bias arrives, equal switches across CFP and CFN, set by a
replica to about 100 MOhm, drain whatever charge a supply ramp or a late bias left on
the ports (note 37); then they are off for good. doc/design-notes.md says where the
cut departs from the plan and why (no guard well, RC in series with Cs, the body dummy
CD, the ports' DC path and reset, the output driver).

## Results

Figures from `signoff run signoff/kuscap.toml` in `.ci/run` on a clean clone
(2026-12-26, at commit f776f0a, the circuit of design note 37;
build/signoff/kuscap/spec/values.csv), with the
core extracted from its layout (kuscap_core: the OTRA, R1/R2, Cs and their
companions) and the blocks outside it as schematics (kuscap_buf, kuscap_bias,
kuscap_rs, kuscap_out, kuscap_drv). `signoff run` on both configurations gives the
verdict (see Sign-off). Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, wcs
passives), fast_hot (ff, 3.6 V, 70 C, bcs passives). "Met" means met at every
corner the row names.

| row | figure | limit | tt | slow_cold | fast_hot | met | source | schematic core, worst (make prelayout) |
|---|---|---|---|---|---|---|---|---|
| corner | ac.corner_hz | 110 to 230 Hz | 153.4 | 123.9 | 193.4 | yes | extracted core | 123.6 Hz (slow_cold) |
| corner (kuscap_core.toml) | ac.corner_hz | 110 to 230 Hz | 153.4 | 123.9 | 193.4 | yes | extracted core | (not run: kuscap_core.toml) |
| passband_loss | ac.loss_10hz_db | ≤ 0.5 dB | 0.019 | 0.028 | 0.013 | yes | extracted core | 0.028 dB (slow_cold) |
| attenuation | ac.atten_2k_db | ≥ 17 dB | 27.2 | 29.2 | 24.2 | yes | extracted core | 24.1 dB (fast_hot) |
| stopband (project) | ac.stop_db, 2 kHz to 10 MHz | ≥ 17 dB | 27.2 | 29.2 | 24.2 | yes | extracted core | 24.1 dB (fast_hot) |
| noise | noise.out_uv | ≤ 10 uV | 7.80 | 7.15 | (not named) | yes | extracted core | 7.79 uV (tt) |
| noise_hot (project, DR7) | noise.out_uv | ≤ 10 uV |  |  | 9.18 | yes | extracted core | 9.17 uV (fast_hot) |
| noise_stretch (stretch) | noise.out_uv | ≤ 6 uV | 7.80 | 7.15 | (not named) | no | extracted core | 7.79 uV (tt) |
| noise_wideband (project, stretch) | noise.out_wide_uv, 0.5 Hz to 10 MHz | ≤ 29 uV | 78.51 | 73.57 | (not named) | no | extracted core | 78.46 uV (tt) |
| thd | thd.thd_db | ≤ −46 dB | −91.0 | −91.1 | −77.8 | yes | extracted core | −78.0 dB (fast_hot) |
| thd_mismatch (project) | thd.thd_db, 30 samples at tt | ≤ −46 dB | −87.4 to −65.0 |  |  | yes | extracted core | −65.6 dB (tt sample 22) |
| offset | offset.out_mv, 3σ of 30 samples | ±20 mV | −0.55 to +0.82 |  |  | yes | extracted core | −0.45 to +0.80 mV (tt) |
| supply | supply.idd_ua | ≤ 40 uA | 31.5 |  |  | yes | extracted core | 31.5 uA (tt) |
| corner_mismatch (stretch) | ac.corner_hz, 30 samples | 150 to 170 Hz | 152.9 to 153.6 |  |  | yes | extracted core | 152.7 Hz (tt sample 3) |
| function_typ | ceq.ceq_nf | 1.9 to 2.1 nF | 2.014 |  |  | yes | extracted core | 2.014 nF (tt) |
| function | ceq.ceq_nf | 1.7 to 2.3 nF | 2.014 | 2.235 | 1.793 | yes | extracted core | 2.235 nF (slow_cold) |
| otra_pm | otra_loop.pm_deg | ≥ 45 deg | 70.4 | 81.1 | 55.9 | yes | extracted core | 58.9 deg (fast_hot) |
| buffer_pm | buffer_loop.pm_deg (the smaller of REF's buffer and OUT's driver) | ≥ 45 deg | 68.3 | 72.3 | 64.0 | yes | extracted core | 64.0 deg (fast_hot) |
| port_p_pm (project) | port_p_loop.pm_deg | ≥ 45 deg | 64.4 | 64.6 | 62.6 | yes | extracted core | 54.2 deg (slow_cold) |
| port_n_pm (project) | port_n_loop.pm_deg | ≥ 45 deg | 52.9 | 54.3 | 51.3 | yes | extracted core | 52.9 deg (tt; 53.9 slow_cold); 0 deg at fast_hot, the kicked loop in a wrong state |
| startup | startup.settle_ms (worse of two ramps) | ≤ 50 ms | 9.93 | 10.49 | 9.22 | yes | extracted core | 10.46 ms (slow_cold) |
| startup_state (project) | startup.state_err_mv | ≤ 5 mV | 0.006 | 0.003 | 0.008 | yes | extracted core | 0.011 mV (slow_cold) |
| startup_supply (project) | startup.idd_err_pct | ≤ 5 % | 1.8e−05 | 5.8e−05 | 4e−05 | yes | extracted core | 8.4e−05 % (fast_hot) |
| startup_ports (project) | startup.port_err_mv | ≤ 100 mV | 0.904 | 0.577 | 0.263 | yes | extracted core | 0.934 mV (tt) |
| op_default (project) | op_default.err_mv | ≤ 5 mV | 0.727 | 2.88 | 0.029 | yes | extracted core | 0.49 mV (slow_cold; 0.31 fast_hot); no figure at tt: the transient stopped at the reset's release (timestep too small) |
| step_tail (project) | step.tail_mv | ≥ 150 mV | 436.1 | 230.9 | 732.7 | yes | extracted core | 231.2 mV (slow_cold); no figure at tt: the operating point with the defaults was not the working state |
| ripple (project) | ripple.vss_rej_db at 50 Hz | ≥ 40 dB | 49.7 | 42.8 | 54.8 | yes | extracted core | 42.5 dB (slow_cold) |
| sampler (project) | sampler.err_mv | ≤ 0.5 mV | 0.262 | 0.346 | 0.215 | yes | extracted core | 0.345 mV (slow_cold); no figure at fast_hot: timestep too small at 1.01 ms |
| model_corner | model.corner_err_pct | ±5 % | −0.852 | −0.447 | −1.16 | yes | model against the extracted core | −1.08 % (fast_hot) |
| model_ecg | model.ecg_err_pct | ≤ 2 % | 0.337 | 0.414 | 0.247 | yes | model | 0.397 % (slow_cold) |
| model_ac (project) | model.model_ac_db, 0.5 Hz to 1 MHz | ≤ 2 dB | 0.932 | 0.970 | 1.01 | yes | model against the extracted core | 1.05 dB (slow_cold) |

The last column is the pre-layout view (review R9): `make prelayout` (2026-12-26, outside
CI, on the circuit of design note 37) runs every bench with `signoff sim ... --schematic`
at every corner its rows name, on the schematic reference of kuscap_core, which
layout/flat_ref.py writes flat with the inner nets named as in the extraction (so the
benches' probes and guesses hold on both); each row's worst figure and its corner are in
build/prelayout/worst.csv. Every mismatch sample now solves on the schematic (three of the
offset and thd samples and one ac sample lost the operating point on the circuit before
note 37). Four runs of the schematic core give no figure or a wrong one, while the
extracted core runs all four: op_default at tt and sampler at fast_hot stopped with
"timestep too small" (the first at 22.04 ms, the reset's release), the step bench's
operating point with ngspice's defaults at tt was not the working state, and port_n_loop
at fast_hot read 0 deg (its kicked loop in a wrong state); listed in signoff/pending
(review-R9). The largest difference between the views is port_p_pm, 54.2 deg on the
schematic against 62.6 to 64.6 deg extracted: the extraction adds about 0.45 pF of
gate-area capacitance on P (review R14, a `tool:` item in signoff/pending), which helps
that loop; otra_pm reads 58.9 deg on the schematic against 55.9 extracted.

The model bench also prints, in the same run, the phase gap model_phase_deg 4.1, 3.5 and
6.2 deg and the ECG record through the model against the same record through the
transistors' own .ac (ecg_vs_transistors_pct) 0.048, 0.041 and 0.039 % (tt, slow_cold,
fast_hot; design note 36).

The startup rows take the worse of two supply ramps, the bias following VDD and the
bias arriving 5 ms late (review R12); the late ramp sets startup (about 10 ms after
t = 0). startup_ports, the ports' |VP - P| and |VN - N| at the operating point and 100 ms
after each ramp, reads under 1 mV: the ports' reset (design note 37) drains what the
ramp left on CFP and CFN and ends about 25 ms after the bias arrives (93.9 / 41.7 /
97.1 mV before it). The ac bench also
prints the emulated capacitance and loss at low frequency from the admittance at
CX: Ceq at 0.5 Hz 2.028, 2.242 and 1.837 nF, at 1 Hz 2.017, 2.237 and 1.822 nF, and the
parallel loss gp at 1 Hz +0.28, +0.20 and +0.32 nS at tt, slow_cold and fast_hot (before
the ports' DC path of note 34, fast_hot read 1.38 nF at 1 Hz and −4.8 nS); the DC path of
note 37 is the same on both ports, so its 0.15 Hz corner (1.0 Hz at fast_hot, the guide's)
leaves Ceq at 0.5 Hz within 1 % of Ceq at 1 Hz. The step bench
prints the output's largest deviation from a first-order filter at the chain's own
corner during a 0.5 V step (glitch_mv), also in the datasheet: a 0.5 V step
across the whole input range keeps the gain stage's tail at 230.9 mV or more (slow_cold), and the output's largest deviation from the ideal filter then is 19.8, 42.2 and 20.2 mV at tt, slow_cold and fast_hot.

The model rows come from the model bench (tools/model_bench.py, a command
bench): at each corner it runs the extracted core and the blocks briefly (op,
ac with Y(CX), V(O), REF and PO, .noise with each device's share; the Rs and
output-pole cells alone), fits the Verilog-A model's parameters (model/kuscap.va,
compiled by OpenVAF: `make model`) from those runs and none from OUT over the
source: ceq at 10 Hz, the emulated capacitor's fade, resonance and R1's
feed-through as poles and zeros of Y(CX) and V(O)/V(CX) from 1 kHz up, the buffer's
and the output driver's closed-loop responses from their own ratios, the driver's
offset and a noise voltage fitted to its devices' share of OUT's noise. It runs the
model in the same fixture and compares its -3 dB corner, read by the corner script
tools/corner.py, with the transistors', and its OUT over the source with the
transistors' from 0.5 Hz to 1 MHz (model_ac); the model then carries a 10 s
synthetic ECG (tools/ecg.py) against an ideal first-order filter at its own corner,
and against the same record through the transistors' own .ac (printed,
ecg_vs_transistors_pct). Its fitted parameters at every corner are in
doc/datasheet.md (regenerated by `make datasheet` after a sign-off run; not
regenerated since design note 36). tools/corner.py reads ngspice wrdata
and raw records; its tests (tests/test_corner.py, on cases that
tests/cases/make_corner_cases.py makes with ngspice into a temporary folder at each
test run: simulation output is not committed) check a known RC within
0.5 %, catch a doubled R, take both sweep orders, and reject a missing, a
garbled and a truncated file with no figure; one case is a listed miss (a
wrdata file of two real vectors without names reads as one complex vector:
it fails, with no figure).

Three planted faults run with every sign-off. tests/faults/cs_bypasses_rc.patch
wires Cs past RC in the schematic and in the layout alike, and otra_pm must
fail on it (it reads 0 deg: the kicked closed loop does not settle).
tests/faults/r1_unit_left_out.patch straps one R1 unit's CX end to O, in the
schematic and the layout alike: Ceq falls to 1.51 nF and the function row must
fail; the model bench's fitted ceq_nf moved from 2.019 to 1.520 nF with it
(signoff sim of the patched copy at tt, on the circuit before design notes 32 to 34;
the sign-off's fault runs on this circuit catch both faults).
tests/faults/layout_cf_tops_swapped.patch exchanges CFP's and CFN's top-plate
straps in the layout script, and LVS of kuscap_core must fail on it. The unmet
rows and the open review findings below stand in signoff/pending with their
reasons.

### Crossings, outside CI (`make crossings`, extracted core)

Run on 2026-12-26, the core extracted from its layout (sweeps/crossings.toml includes
signoff/kuscap.toml), mismatch off; tables in build/sweeps/. Each block's shortest
bench at the three sign-off corners and eight crossings: ss 0 C 3.6 V wcs; ss 70 C
3.0 V wcs; ff 70 C 3.0 V bcs; ff 0 C 3.6 V bcs; ss and ff at 27 C, 3.3 V with bcs and
with wcs passives; tt with wcs and with bcs. The noise rows run only at the corners
they name. On the circuit of design note 37 only the startup bench was rerun at the
crossings (the first three rows of the table below); the other rows are from the
circuit of note 34 (the output driver and the ports' first DC path, notes 32 to 34),
not rerun since.

| row | worst over the 11 corners | where |
|---|---|---|
| startup (circuit of note 37) | 11.1 ms; startup_state 0.008 mV; no figure at ss_cold_3v6 (below) | ss_hot_3v0, fast_hot |
| startup_ports (circuit of note 37) | 1.00 mV (limit 100 mV); no figure at ss_cold_3v6 | tt_wcs |
| startup_supply (circuit of note 37) | 0.00018 % | tt_bcs |
| corner | 123.4 to 195.1 Hz | ss_hot_3v0, ff_cold_3v6 |
| stopband, attenuation | 24.2 dB | fast_hot |
| function | 1.793 to 2.236 nF | ff_cold_3v6, ss_hot_3v0 |
| otra_pm | 55.1 deg | ff_hot_3v0 |
| buffer_pm | 63.5 deg | ff_hot_3v0 |
| port_p_pm, port_n_pm | 62.7, 51.4 deg | ff_cold_3v6, fast_hot |
| ripple | 42.7 dB | slow_cold |
| thd | −74.4 dB | fast_hot |
| step_tail | 200.8 mV at slow_cold; no figure at ss_cold_3v6 | slow_cold |

On the circuit of note 37 the startup bench at ss_cold_3v6 gives no figure: its
following ramp stopped at 25.56 ms, where the ports' reset releases (ngspice: timestep
too small, trouble with node ibias); the softer release edge of commit f776f0a cleared
the same stop at slow_cold but not here. Listed in signoff/pending (crossings), with the
benches not rerun. On the circuit of note 34, the step bench's operating point at
ss_cold_3v6, solved with ngspice's defaults and no guesses, failed; startup_ports missed
at four crossings there (112 to 189 mV), which the reset removed. THD under the 30
mismatch samples at fast_hot (`make thd_hot`, the review's R3, extracted core,
2026-12-26, on the circuit of note 37; no row names it): −72.7 to −50.3 dB, every
sample's operating point solved; the worst, sample 7, is 4.3 dB inside the −46 dB that
the thd rows hold (−71.1 to −48.7 dB on the circuit of note 34, −61.1 to −59.8 dB before
it); the thd row at fast_hot, mismatch off, reads −77.8 dB.

## Sign-off

`signoff` is a tool this project needs: it is installed on the machine and is
not part of this repository. It runs the benches at every corner and holds each
figure to the specification; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. Two configurations: signoff/kuscap.toml (kind
models, the whole chain with the locked rows of kuscap.limits.toml and the
project's own rows) and signoff/kuscap_core.toml (kind analog, the drawn core with
the locked kuscap_core.limits.toml: DRC, LVS, extraction and the corner row on the
extracted core) both read SIGNOFF PASS; signoff/pending lists what stays open beside
them (the stretch rows, review items and the crossings' runs). The .limits.toml files are unchanged copies
of the lock. In kuscap.toml the core is listed with its layout, so every row
runs on the extracted core. The core's cut nets (O and OD, VP and VPO, VN and
VNO) are ports of the drawn core, joined in spice/kuscap.spice, so the loop
benches cut the extracted core there (design notes 21 and 23). `.ci/run` on a
clean clone with HOME empty and the shared folder beside it took 54 minutes on
8 cores (2026-12-26, at commit f776f0a; the step bench alone about 30 minutes a corner,
its ramped run passing the ports' reset): SIGNOFF PASS for kuscap.toml (27 of 27 spec
items met, op_default among them since design note 37; both planted circuit faults
caught), SIGNOFF PASS for kuscap_core.toml (DRC, LVS, the corner row, the layout fault
caught). The operating-point guesses and options stay in the sign-off fixtures
(benches/guesses.spice): a run with every fixture stripped of them lost the operating
point in 9 of the 30 offset samples (note 37); op_default and step run without them.

## Two commands

On a machine with the EDA tools and the IHP kit ($PDK_ROOT, default /opt/pdk):

```
make sim     # the main job: netlists, then every bench of the whole chain at tt, its table
make test    # the tests: unit tests, then signoff run on each configuration, then signoff/pending
```

`.ci/run` installs what the project uses and calls `make test`. Design runs:
`make design` (dr1, dr2, dr3, dr4, dr9). The core's layout: `make layout`,
`make drc`, `make lvs` (layout/layout.mk; signoff runs DRC and LVS itself too).
Outside CI: `make sweeps` (crossings, offset300, thd_hot). The model: `make
model` (build/model/kuscap.osdi), `make model_tt` (the model alone at tt with its
typical defaults). The datasheet: `make datasheet` writes doc/datasheet.md and
doc/plots/ from the last signoff runs in build/ (after `make test`).

## Layout of the core

layout/kuscap_core.tcl draws kuscap_core in Magic (with res_array.tcl,
cap_array.tcl and otra.tcl), writes build/layout/kuscap_core.gds and adds the
layers Magic leaves out of rhigh (layout/gds_fix.py). 596.5 x 395.3 um
(235,800 um², from signoff's figure kuscap_core.area_um2), against the plan's
0.1 mm². The 29 resistor units are one row of 0.5 um rhigh segments (six
308.85 um segments a unit), R1's four units at the centroid, R2's 25 mirrored
about it, shorted dummies and a p+ ring on VSS at the ends; Cs, CFP and CFN are
57.7 um MIM units in mirrored columns (N S P | P S N) with dummy strips tied to
VSS; the OTRA's pairs are common-centroid rows (A B B A B A A B); each port's
input pair is two such rows of 30 um fingers, the second row's pattern the
first's complement, and its mirror a 2 x 2 common centroid (A B over B A); the P
and N ports are drawn alike and mirrored. The ports' DC path (design note 34) takes two
rows at the OTRA's top: each port's bias-set pair (MQN, MQP) beside the generator's
half that serves it (the NMOS half left, the PMOS half right, each ten-finger diode
drawn as one device), and the diode guides stand mirrored on both sides of the first
of the old rows. Its ports, labelled on metal at the top edge,
are VDD VSS IB_OTRA VREF CX O REF OD VPO VP VNO VN, each pair of a cut net side by
side for the level above to strap. signoff run signoff/kuscap_core.toml: DRC 0
errors (the kit's KLayout decks), LVS match, extraction (capacitance only).

![kuscap_core layout](layout/kuscap_core.png)

Seen in the extraction (make lvs, build/extracted/kuscap_core.spice, summed by net
pair): P to VSS 75.4 fF and N to VSS 77.6 fF; P to VP 76.6 fF and N to VN 70.8 fF
(0.03 % of CF apart); P to REF 29.0 fF and N to REF 20.1 fF; P to OD 0.54 fF and N
to OD 0.78 fF (25.2 and 0.97 fF before OD's track moved, review R14).

## Design review

The plan's review found nine faults (DR1 to DR9); each has its run. Figures are
at tt, from the make target named: dr1, dr2, dr3 and dr9 run the schematic core
with plain ngspice (since the core was drawn, without wire loads; dr1 also at slow_cold), dr4 the
schematic's network and the extracted core, DR6 and DR7 the extracted core.

| ID | finding | bench, test or run | status |
|---|---|---|---|
| DR1 | class-A ports too noisy | `make dr1` (schematic core, plain ngspice, no operating-point guesses or solver options): the OTRA's port current noise at 1, 10, 100 Hz: 4.05, 1.67, 3.39 fA/√Hz alone at tt and 3.91, 1.63, 3.50 alone at slow_cold (benches/design/dr1_otra_noise.sp; the OTRA alone now solves at slow_cold, with the ports' bias-set DC path); in the chain of benches/fixture.spice 4.05, 1.68, 3.45 at tt and 2.97, 1.48, 3.56 at slow_cold (benches/design/dr1_chain.sp) | closed (goal 4.5 fA/√Hz): charge-amplifier ports with no quiescent current, pairs 480u/8u and mirrors 16u/40u (note 28; 11.5 fA/√Hz at 1 Hz before) |
| DR2 | port voltage noise missing from the budget | `make dr2` (benches/noise.sp on the schematic core, plain ngspice, no guesses or solver options): each port's share of the output noise, its amplifier (MT, M1 to M4) with its DC path (MRA to MRD, MQN, MQP): 1.11 uV (P), 0.76 uV (N) at slow_cold, 1.10 and 0.83 uV at tt; the shared gate generator ML* 34 pV (slow_cold) and 32 pV (tt); all three together 1.35 uV at slow_cold, 1.38 uV at tt (in-band output noise 7.13 and 7.78 uV) | closed (goal 2 uV at slow_cold; 2.54 uV from P before note 28) |
| DR3 | the loop flat at high frequency | otra_loop, buffer_loop and the port loop benches (whole chain); `make dr3` (schematic core at tt, the chain of benches/fixture.spice, no guesses): 10 mV step, overshoot 0 % at OUT and 0.01 % at O, no crossing of O's ±0.1 mV band (no ringing); Re Y(CX) | open after three recorded attempts (note 29): Re Y(CX) reaches −8.49 uS near 562 kHz (goal ≥ 0 from 1 Hz to 10 MHz; Ceq 2.01 nF at 1 Hz); it does not reach OUT (stopband row met); margins met at every corner |
| DR4 | one lumped R2 hides the line | `make dr4`: I(N)/V(O)·R2 up to 200 Hz within −0.22 % and −0.01 deg on the schematic's kuscap_net (at 2 kHz +1.12 %, +7.29 deg); on the extracted core (every other port held) ngspice's defaults find no operating point since the ports' bias-set DC path (dynamic gmin, true gmin and source stepping fail, then the transient operating point), so the run fails and gives no figure | closed at tt on the schematic (goal ±1 %, ±1 deg); open on the extracted core: its deck finds no operating point without solver options (on the circuit of note 34, and again on note 37's: `make dr4`, 2026-12-26) |
| DR5 | the buffer's load is not 5 pF | buffer_loop with the whole network, REF's buffer and OUT's driver: 64.0 deg worst (fast_hot, the driver's loop, extracted core, .ci/run 2026-12-26) | closed: no guard well; the buffer drives REF and the output pole, the driver OUT |
| DR6 | 30 samples misread the offset | `make offset300`: 300 samples at tt, extracted core (2026-12-26, on the circuit of note 34) | closed on the restated test (review R10) on the circuit of note 34 (not rerun on note 37's): every sample's operating point solved; mean +0.185 mV, σ 0.240 mV, mean ± 3σ −0.53 to +0.90 mV against ±20 mV; the sign-off row's 30 samples (the first 30 of the 300, the same seeds) give σ 0.251 mV, 1.05 times the 300-sample σ, inside 0.74 to 1.26 |
| DR7 | noise hot with bcs passives | project row noise_hot: 9.18 uV at fast_hot (extracted core, .ci/run 2026-12-26) | closed (10 uV limit) |
| DR8 | R1 = 2 MOhm not taken | noise and attenuation rows together: 7.80 uV, 27.2 dB at tt with R1 = 1.5 MOhm (extracted core, .ci/run 2026-12-26) | closed |
| DR9 | abstol too coarse for nA ports | thd and offset run at abstol 1e-15 (set after op); `make dr9` (schematic core at tt, no guesses): 1e-15 against 1e-16 | closed: thd differs 0.079 % (−95.140 against −95.066 dB), offset 0.008 % (0.1847 mV both) |

The review of the first landing (R1 to R6, issue 6):

| ID | finding | bench, row or run | status |
|---|---|---|---|
| R1 | the stop band comes back above 3 kHz | row stopband (ac.stop_db, 2 kHz to 10 MHz) | closed: output pole kuscap_out, 24.2 dB worst (fast_hot, .ci/run 2026-12-26), note 13 |
| R2 | wideband noise 216 uV | stretch row noise_wideband | met at 18.1 and 15.3 uV with the output pole alone; missed again since the output driver (R8): 78.5 uV tt, 73.6 uV slow_cold (notes 32, 32a), listed |
| R3 | THD 30 dB worse hot | row thd at fast_hot; `make thd_hot` (30 samples at fast_hot, 2026-12-26) | P's pseudo-resistor (note 16); with the same DC path on both ports (notes 34, 37) its current cancels: −77.8 dB at fast_hot (thd row, .ci/run 2026-12-26, circuit of note 37) against −60.6 dB; under mismatch at fast_hot −72.7 to −50.3 dB on the circuit of note 37 (`make thd_hot`, 2026-12-26, every sample's operating point solved; −71.1 to −48.7 dB on note 34's, −61.1 to −59.8 before), the worst sample 4.3 dB inside −46 dB |
| R4 | a large step starves the gain stage | step bench, row step_tail | closed by the ports' DC path (notes 34, 37): 230.9 mV at slow_cold (was 8.9 mV; .ci/run 2026-12-26) |
| R5 | benches start in a state the chip does not reach | startup row startup_ports; the step bench runs from the operating point and from the ramped state | closed (notes 34, 37): the ports' outputs within 1 mV of their inputs at the three corners after both ramps (.ci/run 2026-12-26) and within 1.0 mV at seven of the eight crossings (the crossings' startup bench; no figure at ss_cold_3v6, the transient stopped at the reset's release, listed) |
| R6 | ground ripple through the R2 line's body | ripple bench, row ripple | closed: CD and CO returned (note 15), 42.8 dB worst (slow_cold, .ci/run 2026-12-26) |
| case 3 (issue 4) | port amplifiers' own loops | port_p_loop and port_n_loop benches, rows port_p_pm, port_n_pm | closed: 62.6 and 51.3 deg worst (fast_hot, .ci/run 2026-12-26); a kick test in place of the Nyquist count (note 18) |

The review of the third landing (R7 to R15) and a later finding (R16, issue 19):

| ID | finding | bench, row or run | status |
|---|---|---|---|
| R7 | the ports' DC set by leakage | rows step_tail, startup_ports, op_default; thd at fast_hot; ac prints ceq_0p5hz_nf, ceq_1hz_nf, gp_1hz_ns | closed (notes 34, 37): a bias-set DC path on both ports, two PMOS with their wells on the amplifiers' outputs (no junction on P or N), and an equal reset of both ports for about 25 ms after the bias arrives; op_default 0.73 / 2.88 / 0.03 mV (tt / slow_cold / fast_hot, .ci/run 2026-12-26; 91.8 / 53.2 / 97.2 before), step_tail and startup_ports met, THD −77.8 dB at fast_hot (−60.6 before note 34), Ceq 1.822 nF and gp +0.32 nS at 1 Hz at fast_hot (1.38 nF, −4.8 nS before) |
| R8 | OUT cannot drive a switched sampler | sampler bench, row sampler | closed: output driver kuscap_drv (note 32); its cost, the wideband noise, listed (R2) |
| R9 | benches run only on the extracted core | `signoff sim ... --schematic` of every bench; `make prelayout` | open in part: every bench runs on both views (the schematic reference written flat with the extraction's net names, layout/flat_ref.py, tested by tests/test_flat_ref.py) and the table of results has the pre-layout column (make prelayout on the circuit of note 37, 2026-12-26); every mismatch sample now solves on the schematic, but four of its runs give no figure or a wrong one (op_default at tt and sampler at fast_hot: timestep too small; step at tt: the operating point with ngspice's defaults is not the working state; port_n_loop at fast_hot: 0 deg), listed; the extracted core runs all four |
| R10 | DR6's second test ill-posed | offset300 against the 30 samples | closed on the circuit of note 34 (1.05 times; `make offset300`, 2026-12-26); not rerun on the circuit of note 37, whose sign-off row reads its 30 samples (the offset row above) |
| R11 | the model's corner row cannot fail; no stop band | model bench, rows model_corner and model_ac | closed (note 36): ceq at 10 Hz, the stop band as fitted poles and zeros; in the clean-clone run (2026-12-26) model_ac 0.93 / 0.97 / 1.01 dB from 0.5 Hz to 1 MHz (limit 2 dB), model_corner −0.85 / −0.45 / −1.16 % |
| R12 | a late bias never settled at slow_cold | startup bench: two ramps, the bias following VDD and arriving 5 ms late | closed (notes 34, 37): startup rows met at every corner and crossing with both ramps; the reset's timer starts when the bias arrives |
| R13 | wells on P's DC path, none extracted | the DC path's wells | closed (note 37): every well of the DC path, the guide and the reset switches sits on VP or VN, the amplifiers' driven outputs; no well or junction on P, N or the middle nodes is biased more than VP − P |
| R14 | gate-poly capacitance over-counted; OD beside P | extraction; the extracted netlist; the kit's Magic extraction style | OD's lane moved (P and N to OD 0.54 and 0.78 fF); the over-count confirmed in build/extracted/kuscap_core.spice (0.446 pF from P to xotra_csp, 0.444 pF from N to xotra_csn, 0.446 and 0.445 pF from REF to each tail node: each 480u/8u gate's own area, from the kit's `defaultoverlap allpoly active nwell well`, allpoly including the transistors); a `tool:` item in signoff/pending, with the pre-layout column as the own check beside it |
| R15 | Ceq also carries CFN/CFP | README, datasheet, the MIM array's header | closed: the three say Ceq = Cs (R2/R1) (CFN/CFP) |
| R16 | datasheet: the sampler's state unstated; IBIAS's voltage given as vib | README, datasheet (tools/datasheet.py) | closed: a sampler reset to VSS before each track; one arriving above OUT named as not settling; IBIAS at 1 uA: vib + rib x 1 uA |

The second review's cases (issue 4) are in doc/design_review.rst.

## Layout of the repository

- cells/: the leaf schematics (kuscap_otra, kuscap_buf, kuscap_bias,
  kuscap_net, kuscap_rs, kuscap_out, kuscap_drv); build/xschem/ gets their netlists
  (`make netlist`).
- layout/: the core's Magic script and its parts, the GDS fix-up,
  the make rules (layout.mk) and the layout's picture.
- sweeps/crossings.toml: the crossings configuration (outside CI).
- spice/kuscap.spice: kuscap_core and kuscap, hand-written.
- benches/: the sign-off decks (one per bench), their fixtures, and
  benches/design/ for the design runs.
- signoff/: the two configurations, the locked limits (copies), the pending list.
- model/: the Verilog-A model and its make rules (model.mk).
- tools/: the main-job script, the noise ranking (tools/noise_top.py), the
  corner script (tools/corner.py), the ECG generator (tools/ecg.py), the model
  run and the model bench (tools/model_run.py, tools/model_bench.py), the
  datasheet's generator (tools/datasheet.py), the DR9 run. tests/ holds their
  tests, tests/cases/ their inputs with the generators that made them, and
  tests/faults/ the planted faults.
- doc/datasheet.md (generated, with doc/plots/), doc/design-notes.md,
  doc/design_review.rst, and doc/attempts/: one record a design attempt, for the
  rows that three attempts show out of reach (their out_of_reach lists).
