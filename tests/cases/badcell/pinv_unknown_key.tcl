# expect: ERROR building acmira__bad_pkey: cell acmira__bad_pkey: stage 0: unknown parameter 'fingers'
namespace eval acmira::cell {
    pinv acmira__bad_pkey {fingers 2 wn 0.55 wp 0.84}
}
