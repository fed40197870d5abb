# acmira__fill_4: filler, 4 site(s): rails and wells only.
namespace eval acmira::cell {
    begin acmira__fill_4 4
    end
}
