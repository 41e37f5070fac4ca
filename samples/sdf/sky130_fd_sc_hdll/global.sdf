// Written by python -m acxpi.sta --kit sky130_fd_sc_hdll --root build --sdf samples/sdf
// sky130_fd_sc_hdll__inv_8 (sky130_fd_sc_hdll) on net global, inputs at 100 ps: min is the
// delay_same table (aggressor switching with the victim at its best offset), typ
// delay_quiet, max the model's greatest delay to the receiver output over the
// offset with the aggressor switching against the victim. Both lines carry the
// same values, because the pair is one cell on two equal lines.
// min of the line's fall edge left out: the table fall/delay_same is not written (acxpi:table:sky130_fd_sc_hdll/tt_025C_1v80/nom/inv_8/global/fall/delay_same)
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
    (INTERCONNECT victim_driver/Y victim_receiver/A (11.822:56.571:656.262) (:27.568:35.666))
    (INTERCONNECT victim_receiver/Y victim_out (0.000:0.000:0.000))
    (INTERCONNECT aggressor_in aggressor_driver/A (0.000:0.000:0.000))
    (INTERCONNECT aggressor_driver/Y aggressor_receiver/A (11.822:56.571:656.262) (:27.568:35.666))
    (INTERCONNECT aggressor_receiver/Y aggressor_out (0.000:0.000:0.000))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE victim_driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (71.130:230.764:196.836) (:93.114:160.676))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE victim_receiver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (:44.659:50.554) (17.077:12.064:-25.767))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE aggressor_driver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (71.130:230.764:196.836) (:93.114:160.676))
   )
  )
 )
 (CELL
  (CELLTYPE "sky130_fd_sc_hdll__inv_8")
  (INSTANCE aggressor_receiver)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (:44.659:50.554) (17.077:12.064:-25.767))
   )
  )
 )
)
