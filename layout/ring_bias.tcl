source [file join [file dirname [file normalize [info script]]] devices.tcl]
set build $env(LAYOUT_BUILD)
read_kit_devices $build/kit_devices.gds

load ring_bias
set cap [generated cap_cmim w 20.0 l 20.0]

# OUTLINE
set width 41.6
set height 46.0
ptap_ring 0 0 $width $height 1.2

# DEVICES
# Q1 and Q2 share one row with their bases facing the degeneration resistor.
place npn13G2_nx1 Q1 8 13
place npn13G2_nx8 Q2 20 13
place rppd_w1_l3p6 R1 7.5 3.0
place rppd_w0p5_l40 R2 38.9 3.0
place $cap C1 25 31

# VSS
rect metal1 7.52 0.6 8.48 2.87
rect metal1 38.92 0.6 39.38 2.87
rect metal5 0.3 30.0 15.0 32.0
vias 1 5 0.6 31.0 0.4 1.0

# DEGEN
rect metal1 7.52 6.73 8.48 8.0
vias 1 2 8.0 7.6 0.6 0.4
wire metal2 1.0 8.0 7.6 8.0 13.0

# ITAIL
rect metal1 7.5 14.0 8.5 18.0
vias 1 3 8.0 17.5 0.6 0.6
wire metal3 1.0 8.0 17.5 13.4 17.5
wire metal3 1.0 13.4 17.5 13.4 8.8
wire metal3 1.0 13.4 8.8 20.0 8.8
vias 1 3 20.0 8.8 0.6 0.6
rect metal1 19.5 8.3 20.5 11.98

# VBN
rect metal1 8.9 11.74 12.4 11.98
rect metal1 11.9 11.4 12.9 12.4
vias 1 2 12.4 11.9 0.6 0.6
rect metal2 11.9 11.4 12.9 13.6
rect metal2 11.9 12.4 19.5 13.6
rect metal2 33.0 12.4 38.0 13.6
rect metal2 37.0 12.4 38.0 43.9
rect metal1 38.92 43.0 39.38 44.0
vias 1 2 39.15 43.6 0.26 0.5
wire metal2 0.6 37.5 43.6 39.15 43.6
wire metal6 2.6 25.0 31.0 37.5 31.0
vias 2 6 37.5 31.0 0.6 0.6

# VDDA
rect metal1 26.0 14.0 28.0 18.5
vias 1 3 27.0 17.8 1.2 0.6
wire metal3 1.0 27.0 17.8 27.0 44.0
rect metal3 1.5 43.0 40.1 45.0

# PORTS
port_label ITAIL 1 input metal3 12.9 10.0 13.9 16.0
port_label VBN 2 output metal2 37.0 20.0 38.0 26.0
port_label VDDA 3 inout metal3 1.5 43.0 40.1 45.0
port_label VSS 4 inout metal1 0.05 0.05 $width 1.15

finish ring_bias
quit -noprompt
