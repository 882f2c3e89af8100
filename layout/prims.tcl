lappend auto_path [file join [pwd] lib]
package require goad

goad::kit::use sky130A
goad::draw::folder build/mag

goad::tile::pair ccpair_nfet_core nfet_01v8 4 1 ABBA/BAAB
goad::ring::wrap ccpair_nfet ccpair_nfet_core ptap

goad::tile::mirror mirror_pfet_core pfet_01v8 4 1 BABBAB
goad::ring::wrap mirror_pfet mirror_pfet_core ntap

goad::tile::pair ccpair_nfet5_core nfet_g5v0d10v5 5 1 ABBA/BAAB
goad::ring::wrap ccpair_nfet5 ccpair_nfet5_core mvptap

goad::tile::mirror mirror_pfet5_core pfet_g5v0d10v5 5 1 BBABB
goad::ring::wrap mirror_pfet5 mirror_pfet5_core mvntap
