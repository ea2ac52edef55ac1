* wire loads between the macro's blocks, for the column bench
* Each is the net's capacitance in the macro's flat extraction less the blocks' own extractions on it
* (signoff extract of signoff/column.toml and signoff/butcolumn.toml at 1f9c300), lumped to ground. The
* trim bench leaves them out, because it also runs on the macro's flat extraction, where the wiring is
* extracted.
* vbias lies inside the macro, so its load names the instance's inner node by its flattened name.
xwire_vbias xcolumn.vbias 0 cparasitic c=12.8f
xwire_sense test_sense 0 cparasitic c=76.3f
xwire_col col 0 cparasitic c=42.1f
xwire_signal out_signal 0 cparasitic c=3.4f
xwire_reset out_reset 0 cparasitic c=3.7f
