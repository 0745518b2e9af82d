.model lyntap lyntap_buffer ron=132142 cbus=6.5e-14x k=0.968427
