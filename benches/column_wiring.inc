* wire loads between the macro's blocks, for the column bench
* The values are estimates until the drawn macro is extracted. The trim bench leaves them out, because
* it also runs on the macro's flat extraction, where the wiring is extracted.
* vbias lies inside the macro, so its load names the instance's inner node by its flattened name.
xwire_vbias xcolumn.vbias 0 cparasitic c=40f
xwire_sense test_sense 0 cparasitic c=60f
xwire_col col 0 cparasitic c=0
xwire_signal out_signal 0 cparasitic c=0
xwire_reset out_reset 0 cparasitic c=0
