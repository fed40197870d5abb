# acmira__fill_2: filler, 2 site(s): rails and wells only.
namespace eval acmira::cell {
    begin acmira__fill_2 2
    end
}
