* ------------------------------------------------------------------------------
* core_blocks.inc   blocks that stay schematic around the drawn core
* ------------------------------------------------------------------------------

.include $ROOT/ip/lunagap_startup.spice
.include $ROOT/ip/lunagap_amp.spice
.include $ROOT/ip/lunagap_trim.spice
.include $ROOT/ip/lunagap_filter.spice
.include $ROOT/ip/lunagap_r3sel.spice
