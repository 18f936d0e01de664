# Kuscap

Kuscap is a grounded capacitance multiplier in IHP SG13G2 (sg13_hv MOS, 3.0 to
3.6 V, 0 to 70 C) that emulates 2.0 nF from 20 pF of cap_cmim with one
Operational Trans-resistance Amplifier (OTRA), Km = R2/R1 = 100, and the 160 Hz
low-pass ECG channel filter that it completes: a series resistor Rs into the
emulated capacitor, buffered to OUT. Zin = Z1·Z3/Z2 with Z1 = R1, Z2 = R2,
Z3 = Cs, so Ceq = Cs·R2/R1, and only the resistor ratio has to match.

This is the first cut: the whole chain on transistors at the typical corner,
with every sign-off bench. No block is drawn yet.

## Block diagram

```
 src 10k      Rs 487k (kuscap_rs)   CX                         OUT ── 5 pF
 ──/\/\/── IN ──/\/\/────────────────┬──────────[BUF +]────────┬──
                                     │   R1      [BUF -]───────┤ unity gain
                                     └─/\/\/── O               │ (kuscap_buf)
                                               │               │
          VREF ──||── PCS ─/\/\/─ P ┌────────┐ │               │ REF: the OTRA's
          Cs 20 pF       RC 2M      │  OTRA  ├─┘               │ inner ground
          VREF ──||───────────── P  │        │ O               │
          CD 2.2 pF (body dummy)  N │        │ REF ────────────┘
                     ┌──────────────┤        │
                     │              └────────┘ (kuscap_otra: two charge-amplifier
          O ──/\/\/──┘                          ports, differenced into a
          R2 = 25 rhigh units, CL across 17     common-source gain stage)
          R1 = 4 units; 1.5 and 150 MOhm (kuscap_net); bias: kuscap_bias
```

kuscap_core (spice/kuscap.spice) joins the OTRA with its network; kuscap is the
top level with ports VDD VSS IBIAS VREF IN CX OUT. The leaves are xschem
schematics in cells/, each device's size with its reason beside it. All MOS
are sg13_hv; their junction areas and perimeters are left at 0, which the kit's
models take as "compute them from w and ng" (a kit fact from the project's
tool notes, not checked here); the estimated wire loads are the kit's
cparasitic on P, N, O, CX and the OTRA's inner nodes, until the layout exists.

The four techniques of the plan are in this cut: the OTRA's ground is the
buffer's output (REF = OUT), so R1 carries no signal at DC; Rs is rppd while R1
and R2 are rhigh; R2 is netlisted as its 25 units, a line, with CL sized on it;
and the ports carry no quiescent current (charge amplifiers: Cf = 20 pF, P's DC
path a pseudo-resistor, N's through R2). doc/design-notes.md says where the
cut departs from the plan and why (no guard well, RC in series with Cs, the
body dummy CD, no pseudo-resistor on N).

## Results

From `signoff run signoff/kuscap.toml` (2026-12-25, all rows, every corner),
simulated on the schematic netlists (no layout exists yet). Corners: tt (3.3 V,
27 C), slow_cold (ss, 3.0 V, 0 C, wcs passives), fast_hot (ff, 3.6 V, 70 C, bcs
passives). "Met" means met at every corner the row names.

| row | figure | limit | tt | slow_cold | fast_hot | met | source |
|---|---|---|---|---|---|---|---|
| corner | ac.corner_hz | 110 to 230 Hz | 153.9 | 124.6 | 194.2 | yes | schematic |
| passband_loss | ac.loss_10hz_db | ≤ 0.5 dB | 0.020 | 0.030 | −0.011 | yes | schematic |
| attenuation | ac.atten_2k_db | ≥ 17 dB | 24.6 | 24.7 | 23.0 | yes | schematic |
| noise | noise.out_uv | ≤ 10 uV | 7.84 | 7.17 | (not named) | yes | schematic |
| noise_stretch (stretch) | noise.out_uv | ≤ 6 uV | 7.84 | 7.17 | (not named) | no | schematic |
| thd | thd.thd_db | ≤ −46 dB | −91.9 | −87.1 | −60.6 | yes | schematic |
| offset | offset.out_mv, 3σ of 30 samples | ±20 mV | −0.72 to +0.41 | | | yes | schematic |
| supply | supply.idd_ua | ≤ 40 uA | 22.2 | | | yes | schematic |
| corner_mismatch (stretch) | ac.corner_hz, 30 samples | 150 to 170 Hz | 153.6 to 154.3 | | | yes | schematic |
| function_typ | ceq.ceq_nf | 1.9 to 2.1 nF | 2.013 | | | yes | schematic |
| function | ceq.ceq_nf | 1.7 to 2.3 nF | 2.013 | 2.234 | 1.791 | yes | schematic |
| otra_pm | otra_loop.pm_deg | ≥ 45 deg | 70.7 | 81.3 | 57.0 | yes | schematic |
| buffer_pm | buffer_loop.pm_deg | ≥ 45 deg | 76.0 | 75.7 | 84.6 | yes | schematic |
| startup | startup.settle_ms | ≤ 50 ms | 3.76 | 4.36 | 3.16 | yes | schematic |
| model_corner | model.corner_err_pct | ±5 % | | | | not built | |
| model_ecg | model.ecg_err_pct | ≤ 2 % | | | | not built | |
| thd_mismatch (project) | thd.thd_db, 30 samples | ≤ −46 dB | −93.9 to −88.7 | | | yes | schematic |
| startup_state (project) | startup.state_err_mv | ≤ 5 mV | 0.013 | 0.105 | 0.202 | yes | schematic |
| startup_supply (project) | startup.idd_err_pct | ≤ 5 % | 0.001 | 0.018 | 0.002 | yes | schematic |

One planted fault runs with every sign-off: tests/faults/cs_bypasses_rc.patch
wires Cs past RC, and otra_pm must fail on it (it reads 0 deg at every corner:
the loop encircles -1). The model rows, the layout of the core, the other
planted faults, the corner-measurement script and the datasheet are not built
yet; they stand in signoff/pending with their reasons, as do the open review
findings below.

## Sign-off

`signoff` is a tool this project needs: it is installed on the machine and is
not part of this repository. It runs the benches at every corner and holds each
figure to the specification; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. Today the verdict is SIGNOFF OPEN: everything
that fails is on the pending list. signoff/kuscap.limits.toml is an unchanged
copy of the locked rows; signoff/kuscap.toml adds the cells, benches and the
project's own rows.

## Two commands

On a machine with the EDA tools and the IHP kit ($PDK_ROOT, default /opt/pdk):

```
make sim     # the main job: netlists, then every bench of the whole chain at tt, its table
make test    # the tests: unit tests, then signoff run on each configuration, then signoff/pending
```

`.ci/run` installs what the project uses and calls `make test`. Design runs:
`make design` (dr1, dr2, dr3, dr4, dr9). Steps not built yet (`make layout`,
`drc`, `lvs`, `model`, `plots`, `sweeps`) stop with a message.

## Design review

The plan's review found nine faults (DR1 to DR9); each has its run. Figures are
from the schematic at tt, from the make target named.

| ID | finding | bench, test or run | status |
|---|---|---|---|
| DR1 | class-A ports too noisy | `make dr1`: OTRA alone, input-referred port current noise 11.5, 3.8, 5.6 fA/√Hz at 1, 10, 100 Hz | open: goal 4.5 fA/√Hz; the port amplifiers' mirrors and pairs dominate. The ports carry no quiescent current (charge amplifiers) and the chain's noise row is met (7.84 uV) |
| DR2 | port voltage noise missing from the budget | `make dr2`: port amplifiers' share of the output noise 2.43 uV (P), 1.81 uV (N) | open: goal 2 uV at slow_cold, not met at tt; slow_cold not run |
| DR3 | the loop flat at high frequency | otra_loop and buffer_loop benches (whole chain, every path on the return side, Nyquist check); `make dr3`: 10 mV step, no overshoot at OUT or O, no ringing; Re Y(CX) | open: Re Y(CX) reaches −9.0 uS near 560 kHz (goal ≥ 0 from 1 Hz to 10 MHz); margins met at every corner |
| DR4 | one lumped R2 hides the line | `make dr4`: net-only I(N)/V(O)·R2 within −0.22 % and −0.01 deg up to 200 Hz | closed at tt (goal ±1 %, ±1 deg); schematic against extracted waits for the layout |
| DR5 | the buffer's load is not 5 pF | buffer_loop with the whole network: 75.7 deg worst | closed: no guard well now; the buffer sees 5 pF and REF |
| DR6 | 30 samples misread the offset | offset row: −0.72 to +0.41 mV | open: the 200-sample run belongs to the corners work |
| DR7 | noise hot with bcs passives | not run | open: a crossing, belongs to the corners work |
| DR8 | R1 = 2 MOhm not taken | noise and attenuation rows together: 7.84 uV, 24.6 dB at tt with R1 = 1.5 MOhm | closed |
| DR9 | abstol too coarse for nA ports | thd and offset run at abstol 1e-15; `make dr9`: 1e-15 against 1e-16 | open: offset differs 1.02 % (2 uV of 0.21 mV), thd 1.4 % (−91.9 against −93.1 dB) against 1 % |

The second review's cases (issue 4) are in doc/design_review.rst.

## Layout of the repository

- cells/: the leaf schematics (kuscap_otra, kuscap_buf, kuscap_bias,
  kuscap_net, kuscap_rs); build/xschem/ gets their netlists (`make netlist`).
- spice/kuscap.spice: kuscap_core and kuscap, hand-written.
- benches/: the sign-off decks (one per bench), their fixtures, and
  benches/design/ for the design runs.
- signoff/: the configuration, the locked limits (copy), the pending list.
- tools/: the main-job script, the noise ranking (tools/noise_top.py, tested
  in tests/), the DR9 run.
- doc/design-notes.md, doc/design_review.rst.
