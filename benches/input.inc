* ----------------------------------------------------------------------------
* input.inc  buffer input straight from the node's source
* ----------------------------------------------------------------------------

.include ../cells/lyntap_bias.spice
.include ../cells/lyntap_core.spice
.include ../cells/lyntap_iso.spice

rsrc    src   inp   10k
