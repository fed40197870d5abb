# expect: ERROR building acmira__bad_odd: acmira::cell::pbuf: cell acmira__bad_odd: parameter stages has 3 stages \(rule: a buffer has an even number of inverting stages
namespace eval acmira::cell {
    pbuf acmira__bad_odd {stages {{nf 1 wn 0.55 wp 0.84} {nf 1 wn 0.55 wp 0.84} {nf 1 wn 0.55 wp 0.84}}}
}
