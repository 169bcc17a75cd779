VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_ckbuf_4
    CLASS CORE  ;
    FOREIGN adslice_ckbuf_4  ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.760 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.213000 ;
        PORT
            LAYER li1 ;
                RECT 0.425 0.995 0.775 1.325 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 2.760 0.240 ;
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
                RECT -0.190 1.305 2.950 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 2.760 2.960 ;
        END
    END VPWR
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.610400 ;
        PORT
            LAYER li1 ;
                RECT 1.865 0.295 2.195 2.425 ;
                RECT 1.005 0.295 1.335 0.885 ;
                RECT 1.005 1.835 1.335 2.425 ;
                RECT 1.005 0.715 2.195 0.885 ;
                RECT 1.005 1.835 2.195 2.005 ;
        END
    END X
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 2.760 0.085 ;
            RECT 0.000 2.635 2.760 2.805 ;
            RECT 0.630 0.000 0.800 0.545 ;
            RECT 1.515 0.000 1.685 0.545 ;
            RECT 2.375 0.000 2.545 0.545 ;
            RECT 0.630 1.835 0.800 2.720 ;
            RECT 1.515 2.175 1.685 2.720 ;
            RECT 2.375 1.835 2.545 2.720 ;
            RECT 0.095 0.295 0.425 0.465 ;
            RECT 0.085 0.295 0.255 1.665 ;
            RECT 0.085 1.495 1.140 1.665 ;
            RECT 0.095 1.495 0.425 2.425 ;
            RECT 0.970 1.075 1.140 1.665 ;
            RECT 0.970 1.075 1.335 1.245 ;
    END
END adslice_ckbuf_4
END LIBRARY

