# A macro written for the pin access gate (tests/cell_pinaccess.test), one
# li1 pin per case, each on its own track crossing (x 0.23 + 0.46k,
# y 0.17 + 0.34j); microns.  Router via: mcon 0.17, met1 pad H 0.29 x 0.23,
# V 0.23 x 0.29; met1 spacing 0.14.
#   EXACT   mcon exactly on its li1 at (0.23, 0.51): H pad 0.155 above the
#           VGND rail, V pad 0.125 (too close): one point, H
#   SHORT   li1 0.005 short of the mcon at (0.69, 0.85): none
#   SPLIT   the mcon at (1.15, 0.85) on two abutting li1 rects: one point, H/V
#   ATSPACE at (1.61, 1.19), OBS met1 exactly 0.14 right of the H pad and
#           above the V pad: one point, H/V
#   CLOSE   at (2.53, 1.19), the same OBS 0.135 away: none
#   RAILV   at (3.45, 2.21): H pad 0.155 below the VPWR rail, V 0.125: H
#   OWNM1   at (3.91, 1.53), under the pin's own met1: one point, H/V
# A probe, not a cell, and wrong on purpose in two pins: SHORT and CLOSE
# offer the router no access point, and the gate must find none there.
VERSION 5.7 ;
MACRO zu_probe
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SITE unithd ;
  PIN EXACT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 0.595 ;
    END
  END EXACT
  PIN SHORT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 0.930 ;
    END
  END SHORT
  PIN SPLIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.150 0.935 ;
        RECT 1.150 0.765 1.235 0.935 ;
    END
  END SPLIT
  PIN ATSPACE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.275 ;
    END
  END ATSPACE
  PIN CLOSE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.105 2.615 1.275 ;
    END
  END CLOSE
  PIN RAILV
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 2.125 3.535 2.295 ;
    END
  END RAILV
  PIN OWNM1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.445 3.995 1.615 ;
      LAYER met1 ;
        RECT 3.700 1.400 4.100 1.660 ;
    END
  END OWNM1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  OBS
      LAYER met1 ;
        RECT 1.895 1.075 2.185 1.305 ;
        RECT 1.495 1.475 1.725 1.765 ;
        RECT 2.810 1.075 3.100 1.305 ;
        RECT 2.415 1.470 2.645 1.760 ;
  END
END zu_probe
END LIBRARY
