.model lyntap lyntap_buffer ron=132142 cbus=6.50608e-14 vos=-0.000275838 k=0.968427 vdd=1.2
