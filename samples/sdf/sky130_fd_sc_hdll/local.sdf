// Written by python -m acxpi.sta --kit sky130_fd_sc_hdll --root build --sdf samples/sdf
// sky130_fd_sc_hdll__inv_8 (sky130_fd_sc_hdll) on net local, inputs at 100 ps: min is the
// delay_same table (aggressor switching with the victim at its best offset), typ
// delay_quiet, max the model's greatest delay to the receiver output over the
// offset with the aggressor switching against the victim. Both lines carry the
// same values, because the pair is one cell on two equal lines.
(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "pair")
 (VENDOR "acxpi")
 (PROGRAM "acxpi.sta.crosstalk")
 (VERSION "0.1.0")
 (DIVIDER /)
 (TIMESCALE 1ps)
 (CELL
  (CELLTYPE "pair")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT victim_in victim_driver/A (0.000:0.000:0.000))
    (INTERCONNECT victim_driver/Y victim_receiver/A (0.853:0.910:0.911) (0.726:0.769:0.817))
    (INTERCONNECT victim_receiver/Y victim_out (0.000:0.000:0.000))
    (INTERCONNECT aggressor_in aggressor_driver/A (0.000:0.000:0.000))
    (INTERCONNECT aggressor_driver/Y aggressor_receiver/A (0.853:0.910:0.911) (0.726:0.769:0.817))
    (INTERCONNECT aggressor_receiver/Y aggressor_out (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE victim_driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (65.121:74.825:84.174) (34.742:42.869:48.873))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE victim_receiver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (23.666:22.133:21.455) (13.946:13.691:13.433))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE aggressor_driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (65.121:74.825:84.174) (34.742:42.869:48.873))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE aggressor_receiver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (23.666:22.133:21.455) (13.946:13.691:13.433))
   )
  )
 )
)
