# acmira__fill_8: filler, 8 site(s): rails and wells only.
namespace eval acmira::cell {
    begin acmira__fill_8 8
    end
}
