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
        ANTENNAGATEAREA 0.189000 ;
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
                RECT 1.065 0.765 1.460 0.935 ;
                RECT 1.290 0.765 1.460 1.095 ;
        END
    END P
    PIN PB
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.189000 ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.105 1.060 1.410 ;
                RECT 1.970 0.765 2.140 1.095 ;
        END
    END PB
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.126000 ;
        ANTENNADIFFAREA 0.437250 ;
        PORT
            LAYER li1 ;
                RECT 3.270 0.295 3.535 0.805 ;
                RECT 3.190 0.295 3.520 0.465 ;
                RECT 3.270 0.295 3.440 2.425 ;
                RECT 3.190 2.255 3.520 2.425 ;
                RECT 2.450 0.995 2.620 1.325 ;
                RECT 2.450 0.635 2.620 1.245 ;
                RECT 2.450 0.635 3.440 0.805 ;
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
            RECT 0.175 1.835 0.345 2.720 ;
            RECT 2.720 2.175 2.890 2.720 ;
            RECT 0.175 0.000 0.345 0.545 ;
            RECT 2.720 0.000 2.890 0.465 ;
            RECT 2.640 0.295 2.970 0.465 ;
            RECT 1.550 0.295 1.880 0.465 ;
            RECT 1.630 0.295 1.800 2.425 ;
            RECT 1.550 2.255 1.880 2.425 ;
            RECT 1.630 1.495 3.100 1.665 ;
            RECT 2.930 1.075 3.100 1.665 ;
            RECT 2.930 0.995 3.100 1.325 ;
        LAYER met1 ;
            RECT 0.750 1.210 2.170 1.440 ;
            RECT 1.940 0.785 2.170 1.440 ;
    END
END adslice_plat_1
END LIBRARY

