* Kuscap bench fixture: the whole chain with the core extracted from its layout (one
* flat kuscap_core), included by the whole-chain decks of signoff/kuscap.toml and
* signoff/kuscap_core.toml. The guesses name the extracted core's nets (design note 34
* says why the fixtures keep them).
.include benches/fixture.spice
.include benches/guesses.spice
