VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plat_1
    CLASS CORE  ;
    FOREIGN adslice_plat_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.126000 ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.995 0.435 1.325 ;
        END
    END D
    PIN P
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.126000 ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.765 1.175 1.015 ;
        END
    END P
    PIN PB
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.126000 ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.660 1.175 1.955 ;
                RECT 1.685 0.845 2.015 1.015 ;
        END
    END PB
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.126000 ;
        ANTENNADIFFAREA 0.437250 ;
        PORT
            LAYER li1 ;
                RECT 3.145 0.295 3.535 0.885 ;
                RECT 3.065 0.295 3.395 0.465 ;
                RECT 3.145 0.295 3.315 2.425 ;
                RECT 3.065 2.255 3.395 2.425 ;
                RECT 2.245 0.995 2.415 1.325 ;
                RECT 2.245 0.715 2.415 1.245 ;
                RECT 2.245 0.715 3.315 0.885 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.680 0.240 ;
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
                RECT -0.190 1.305 3.870 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 3.680 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 3.680 0.085 ;
            RECT 0.000 2.635 3.680 2.805 ;
            RECT 0.175 2.175 0.345 2.720 ;
            RECT 0.175 0.000 0.345 0.545 ;
            RECT 2.615 2.175 2.785 2.720 ;
            RECT 2.615 0.000 2.785 0.545 ;
            RECT 1.265 0.295 1.595 0.465 ;
            RECT 1.345 0.295 1.515 2.425 ;
            RECT 1.265 2.255 1.595 2.425 ;
            RECT 1.345 1.495 2.895 1.665 ;
            RECT 2.725 1.075 2.895 1.665 ;
            RECT 2.645 1.075 2.975 1.245 ;
        LAYER met1 ;
            RECT 0.865 1.630 1.965 1.860 ;
            RECT 1.735 0.785 1.965 1.860 ;
    END
END adslice_plat_1
END LIBRARY

