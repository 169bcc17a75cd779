VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_ckbuf_4
    CLASS CORE  ;
    FOREIGN adslice_ckbuf_4  ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.520 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.388500 ;
        PORT
            LAYER li1 ;
                RECT 0.085 0.995 0.325 1.325 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.520 0.240 ;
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
                RECT -0.190 1.305 5.710 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 5.520 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.799400 ;
        PORT
            LAYER li1 ;
                RECT 2.870 1.075 4.760 1.325 ;
                RECT 2.790 1.915 3.120 2.425 ;
                RECT 2.790 0.295 3.120 0.805 ;
                RECT 2.870 0.295 3.040 2.425 ;
                RECT 3.650 1.915 3.980 2.425 ;
                RECT 3.730 1.075 3.900 2.425 ;
                RECT 4.510 1.915 4.840 2.425 ;
                RECT 4.590 1.075 4.760 2.425 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 5.520 0.085 ;
            RECT 0.000 2.635 5.520 2.805 ;
            RECT 0.605 2.175 0.775 2.720 ;
            RECT 1.465 2.175 1.635 2.720 ;
            RECT 2.380 2.175 2.550 2.720 ;
            RECT 3.300 1.835 3.470 2.720 ;
            RECT 4.160 1.835 4.330 2.720 ;
            RECT 5.020 1.835 5.190 2.720 ;
            RECT 2.380 0.000 2.550 0.545 ;
            RECT 3.300 0.000 3.470 0.885 ;
            RECT 0.095 2.255 0.425 2.425 ;
            RECT 0.175 1.495 0.345 2.425 ;
            RECT 0.955 2.255 1.285 2.425 ;
            RECT 1.035 0.995 1.205 2.425 ;
            RECT 1.815 2.255 2.145 2.425 ;
            RECT 1.815 0.295 2.145 0.465 ;
            RECT 1.895 0.295 2.065 2.425 ;
            RECT 0.175 1.495 1.205 1.665 ;
            RECT 1.035 0.995 2.700 1.325 ;
    END
END adslice_ckbuf_4
END LIBRARY

