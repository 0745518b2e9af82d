* ----------------------------------------------------------------------------
* input.inc  buffer input straight from the node's source
* ----------------------------------------------------------------------------

rsrc    src   inp   10k
