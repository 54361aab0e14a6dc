# Drawing case that saves with Magic's own timestamp

cellname create unstamped
load unstamped
box values 0 0 100 100
paint locali
cd $env(DRAW_OUTPUT)
save unstamped
