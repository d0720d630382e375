* startup test deck
vsupply vdd vss dc 1.8
xdut pd out vdd vss o1 nw drive kokpeak_rx_open
xpd junction pd vss photodiode
.end
