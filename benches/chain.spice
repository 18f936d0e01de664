* Kuscap bench fixture: the whole chain with the core extracted from its layout (one
* flat kuscap_core), included by the whole-chain decks of signoff/kuscap.toml and
* signoff/kuscap_core.toml. The plain ngspice design runs on the schematic use
* benches/design/chain_schematic.spice instead.
.include benches/fixture.spice
.include benches/guesses.spice
