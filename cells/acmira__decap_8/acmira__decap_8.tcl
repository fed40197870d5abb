# acmira__decap_8: decoupling capacitor, 8 sites.  See acmira::cell::decap_body.
namespace eval acmira::cell {
    decap_body acmira__decap_8 8
    end
}
