.model lyntap lyntap_buffer ron=132142
.model lyntap2 lyntap_buffer ron=1
