# The final report saves layout images through the offscreen GUI, and its clock tree view can stall
# for many minutes of system time. No figure uses the images, so report the GUI as absent.
rename ::ord::openroad_gui_compiled {}
proc ::ord::openroad_gui_compiled {} {
  return 0
}
