VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plat_1
    CLASS CORE  ;
    FOREIGN adslice_plat_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.600 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.213000 ;
        PORT
            LAYER li1 ;
                RECT 0.145 0.995 0.430 1.325 ;
        END
    END D
    PIN P
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.126000 ;
        PORT
            LAYER li1 ;
                RECT 1.515 1.660 1.845 1.955 ;
        END
    END P
    PIN PB
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.213000 ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.995 0.980 1.325 ;
                RECT 1.980 0.845 2.310 1.015 ;
        END
    END PB
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.437250 ;
        PORT
            LAYER li1 ;
                RECT 4.285 0.295 4.455 2.425 ;
                RECT 4.040 0.295 4.370 0.805 ;
                RECT 4.040 1.575 4.370 2.425 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 4.600 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 4.790 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 4.600 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 4.600 0.085 ;
            RECT 0.000 2.635 4.600 2.805 ;
            RECT 0.175 1.495 0.345 2.720 ;
            RECT 0.175 0.000 0.345 0.465 ;
            RECT 0.095 0.295 0.425 0.465 ;
            RECT 2.695 2.175 2.865 2.720 ;
            RECT 2.695 0.000 2.865 0.545 ;
            RECT 3.665 2.175 3.835 2.720 ;
            RECT 3.665 0.000 3.835 0.545 ;
            RECT 1.150 1.495 1.320 1.825 ;
            RECT 1.150 1.250 1.320 1.745 ;
            RECT 1.560 0.295 1.890 0.465 ;
            RECT 1.640 0.295 1.810 1.420 ;
            RECT 1.150 1.250 3.600 1.420 ;
            RECT 3.350 1.075 3.680 1.420 ;
            RECT 3.135 0.295 3.465 0.465 ;
            RECT 3.135 2.255 3.465 2.425 ;
            RECT 2.390 1.660 2.720 1.830 ;
            RECT 2.470 1.660 2.640 2.005 ;
            RECT 2.470 1.830 3.385 2.005 ;
            RECT 3.215 1.830 3.385 2.425 ;
            RECT 2.525 0.715 2.855 1.015 ;
            RECT 2.525 0.715 3.385 0.885 ;
            RECT 3.215 0.295 3.385 0.885 ;
        LAYER met1 ;
            RECT 0.750 0.815 1.040 1.275 ;
            RECT 0.750 0.815 2.290 0.955 ;
            RECT 2.000 0.815 2.290 1.045 ;
    END
END adslice_plat_1
END LIBRARY

