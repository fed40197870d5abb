# acmira__fill_1: filler, 1 site(s): rails and wells only.
namespace eval acmira::cell {
    begin acmira__fill_1 1
    end
}
