* Kuscap bench fixture: the whole chain, with the core extracted from its layout or, with
* signoff sim --schematic, its flat schematic reference (both one flat kuscap_core whose
* inner nets carry the same names, layout/flat_ref.py), included by the whole-chain decks
* of signoff/kuscap.toml and signoff/kuscap_core.toml, with the operating-point guesses of
* benches/guesses.spice (design note 34 says why the fixtures keep them).
.include benches/fixture.spice
.include benches/guesses.spice
