# expect: ERROR building acmira__bad_key: acmira::gen::fet: unknown parameter 'fingers'
namespace eval acmira::cell {
    begin acmira__bad_key 4
    ::acmira::gen::fet {type nfet_01v8 w 0.5 l 0.15 fingers 2}
    end
}
