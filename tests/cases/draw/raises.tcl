# Drawing case that stops with a Tcl error

source [file join $env(DRAW_ROOT) cells draw draw.tcl]
draw::start raises 2
error "no such layer as nokit"
