* =============================================================================
* varbias_fixture.sp   Supplies and EN pin of the bias block
* =============================================================================

* The block has its own supply source, so that its current is read alone.
Vdd     vdd   0     {vdd}
Vblock  vddb  0     {vdd}
Xdut    en vvar vddb 0 vco_varbias

* EN through 1 kOhm; the decks add the source
Ren     enx   en    1k
