* ----------------------------------------------------------------------------
* wells.inc  n-well junctions of lyntap_mux8, written by layout/lyntap_mux.py
* ----------------------------------------------------------------------------
* One kit diode (ddnwpsub, n-well on p-substrate) from each channel's
* node-side well (wellK) and bus-side well (bwellK) to the substrate,
* on the nets of the mux inside the top cell, sized from the drawn
* well boxes. Written by: $PYTHON_EXE layout/lyntap_mux.py PATH COUNT

xdwell0  xdut.xmux.well0  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell0  xdut.xmux.bwell0  0 ddnwpsub ab=16.78p pb=18.60u
xdwell1  xdut.xmux.well1  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell1  xdut.xmux.bwell1  0 ddnwpsub ab=16.78p pb=18.60u
xdwell2  xdut.xmux.well2  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell2  xdut.xmux.bwell2  0 ddnwpsub ab=16.78p pb=18.60u
xdwell3  xdut.xmux.well3  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell3  xdut.xmux.bwell3  0 ddnwpsub ab=16.78p pb=18.60u
xdwell4  xdut.xmux.well4  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell4  xdut.xmux.bwell4  0 ddnwpsub ab=16.78p pb=18.60u
xdwell5  xdut.xmux.well5  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell5  xdut.xmux.bwell5  0 ddnwpsub ab=16.78p pb=18.60u
xdwell6  xdut.xmux.well6  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell6  xdut.xmux.bwell6  0 ddnwpsub ab=16.78p pb=18.60u
xdwell7  xdut.xmux.well7  0 ddnwpsub ab=17.11p pb=18.30u
xdbwell7  xdut.xmux.bwell7  0 ddnwpsub ab=16.78p pb=18.60u
