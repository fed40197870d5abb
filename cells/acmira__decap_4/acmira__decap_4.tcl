# acmira__decap_4: decoupling capacitor, 4 sites.  See acmira::cell::decap_body.
namespace eval acmira::cell {
    decap_body acmira__decap_4 4
    end
}
