Extracted HBTs with self-heating on
===================================

The first extracted fb_core put every npn13G2 back on the kit's default
selft=1, because the extraction knows nothing of the instance parameter that
the schematic sets (see the note on HBT self-heating). The whole IP would
then have been simulated with another HBT model than its schematic.

``make extracted`` now copies signoff's extraction to
build/extracted_model/fb_core.spice with selft=0 on each npn13G2, and
signoff/flaband.toml names that file as fb_core's extracted netlist. signoff
still checks that it matches the schematic and carries Magic's capacitance.
