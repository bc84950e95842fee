* headroom measurement case without devices
vcc vcc 0 1.8
rload vcc 0 1k
.end
