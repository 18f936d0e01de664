Kuscap design review: cases held for the plan
=============================================

The second review of the plan (issue 4) found four cases by reading the plan
and the specification. Each case below held for the plan as written; this page
says, in the project's words, what the case was and where it stands in the
design. The first review's findings (DR1 to DR9) and their runs are in the
README's review table.

Case 1: THD was checked only with matched ports
-----------------------------------------------

The plan's thd bench runs the typical corner without mismatch, where the two
ports' nonlinear pseudo-resistor currents are equal and cancel in the OTRA's
difference. In silicon the ports differ, and the uncancelled part reaches OUT
multiplied by Km and Rs.

Where it stands: the project's row ``thd_mismatch`` holds THD to -46 dB over the
30 fixed-seed mismatch samples at tt (signoff/kuscap.toml). The design also
keeps the DC path's share small: Cf equals Cs, so it sees at most 0.25 V, and
the same path sits on both ports (design notes 34 and 37), so what it carries
cancels in I(P) - I(N) up to the ports' mismatch. Worst sample: -65.0 dB (row
thd_mismatch, extracted core, the clean-clone .ci/run of 2026-12-26 at f776f0a).

Case 2: start-up could pass a circuit that settles in a wrong state
-------------------------------------------------------------------

The plan's start-up figure was the time until OUT stays within 5 mV of the
run's own last value, so a chain stuck with O at a rail, or never leaving 0 V,
would read a short time and pass.

Where it stands: benches/startup.sp solves the operating point at full supply
first, stops unless that point is the working state (OUT at mid-supply, O with
it), measures settling against that point's OUT, and prints state_err_mv (final
OUT and O against the operating point) and idd_err_pct (final supply current
against it). The project's rows ``startup_state`` (5 mV) and ``startup_supply``
(5 %) hold them at every corner.

Case 3: the port amplifiers' own loops had no stability bench
-------------------------------------------------------------

Each port is a local feedback amplifier. The plan broke the chain only at O and
OUT, so an unstable or poorly damped port loop could hide behind a good margin
at O.

Where it stands: closed. The port amplifiers' outputs are ports of kuscap_otra
(VPO, VNO) joined to what they drive (VP, VN) in kuscap_core, so the loop
fixture cuts them apart; benches/port_p_loop.sp and benches/port_n_loop.sp take
the return ratio there and kick the closed loop (design note 18). The project
rows ``port_p_pm`` and ``port_n_pm`` (45 deg) read 63.7 and 52.0 deg at worst over
the sign-off corners (signoff run of kuscap.toml, extracted core, with the port
amplifiers of design note 28).

Case 4: no cell covered the assembled core
------------------------------------------

The plan split the core between kuscap_otra and kuscap_net and joined them only
in the top-level netlist, so a swapped P and N in a later layout would pass
every leaf's LVS, and the joining wires' capacitance would be missing from the
extracted reruns.

Where it stands: the core is drawn as the one cell ``kuscap_core``
(layout/kuscap_core.tcl), and signoff/kuscap_core.toml holds it to zero DRC
errors, an LVS match against kuscap_core of spice/kuscap.spice with its leaves,
and the corner row on the extracted core (signoff run: PASS). So P and N are
joined inside the drawn core and checked there by LVS. The whole chain's other
rows still run on the schematic core (signoff/pending, ``layout_core``).
