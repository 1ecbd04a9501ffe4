Arisegrom strip coupling, X8 victim GBL3 floating, each neighbour GBL stepped in turn
.include benches/coupling.inc
.end
