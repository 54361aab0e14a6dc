# Drawing case that never saves

source [file join $env(DRAW_ROOT) cells draw draw.tcl]
draw::start unsaved 2
draw::rect locali 20 199 54 265
