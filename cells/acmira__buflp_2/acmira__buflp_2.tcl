# acmira__buflp_2: X = A, low leakage: acmira::cell::pbuf
# (gen/acmira_cell_pinv.tcl), hvt pull-ups, standard-Vt pull-downs.
namespace eval acmira::cell {
    pbuf acmira__buflp_2 {stages {
        {nf 1 wn 0.45 wp 0.45 l 0.18 ptype pfet_01v8_hvt}
        {nf 2 wn 0.55 wp 0.84 l 0.18 ptype pfet_01v8_hvt}
    }}
}
