# acmira__dlygate_1: X = A after a hold delay: four inverter stages
# (acmira::cell::pbuf, gen/acmira_cell_pinv.tcl), the middle two long-channel
# and minimum width (slow, small input and output stages), standard Vt.
namespace eval acmira::cell {
    pbuf acmira__dlygate_1 {stages {
        {nf 1 wn 0.45 wp 0.45}
        {nf 1 wn 0.45 wp 0.45 l 0.5}
        {nf 1 wn 0.45 wp 0.45 l 0.5}
        {nf 1 wn 0.55 wp 0.84}
    }}
}
