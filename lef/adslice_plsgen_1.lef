VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plsgen_1
    CLASS CORE  ;
    FOREIGN adslice_plsgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 7.820 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.126000 ;
        PORT
            LAYER li1 ;
                RECT 0.605 0.765 0.775 0.935 ;
                RECT 0.515 0.765 0.685 1.095 ;
        END
    END CLK
    PIN P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.411600 ;
        PORT
            LAYER li1 ;
                RECT 1.065 0.295 1.235 0.885 ;
                RECT 1.070 0.295 1.400 0.465 ;
                RECT 1.500 2.255 1.830 2.425 ;
                RECT 1.930 0.295 2.260 0.465 ;
                RECT 1.150 0.295 1.320 0.885 ;
                RECT 1.150 0.715 2.180 0.885 ;
                RECT 2.010 0.295 2.180 2.425 ;
                RECT 1.580 2.255 2.180 2.425 ;
        END
    END P
    PIN PB
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.397600 ;
        PORT
            LAYER li1 ;
                RECT 5.955 0.425 6.555 0.595 ;
                RECT 5.875 2.255 6.205 2.425 ;
                RECT 6.305 0.295 6.635 0.465 ;
                RECT 6.735 2.255 7.065 2.425 ;
                RECT 5.955 0.295 6.555 0.465 ;
                RECT 5.955 0.295 6.125 2.425 ;
                RECT 5.955 1.785 6.985 1.955 ;
                RECT 6.815 1.785 6.985 2.425 ;
        END
    END PB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 7.820 0.240 ;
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
                RECT -0.190 1.305 8.010 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 7.820 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 7.820 0.085 ;
            RECT 0.000 2.635 7.820 2.805 ;
            RECT 0.095 0.295 0.425 0.465 ;
            RECT 0.095 2.255 0.425 2.425 ;
            RECT 0.660 0.000 0.830 0.545 ;
            RECT 0.660 2.175 0.830 2.720 ;
            RECT 1.580 0.000 1.750 0.545 ;
            RECT 2.460 0.000 2.630 0.545 ;
            RECT 2.460 2.175 2.630 2.720 ;
            RECT 2.835 0.295 3.165 0.465 ;
            RECT 2.835 2.255 3.165 2.425 ;
            RECT 3.380 0.295 3.710 0.465 ;
            RECT 3.380 2.255 3.710 2.425 ;
            RECT 3.945 0.000 4.115 0.545 ;
            RECT 3.945 2.175 4.115 2.720 ;
            RECT 4.355 0.295 4.685 0.465 ;
            RECT 4.355 2.255 4.685 2.425 ;
            RECT 4.900 0.295 5.230 0.465 ;
            RECT 4.900 2.255 5.230 2.425 ;
            RECT 5.465 0.000 5.635 0.545 ;
            RECT 5.465 2.175 5.635 2.720 ;
            RECT 6.385 2.175 6.555 2.720 ;
            RECT 7.245 0.000 7.415 0.545 ;
            RECT 7.245 2.175 7.415 2.720 ;
            RECT 0.175 0.295 0.345 2.425 ;
            RECT 2.915 0.295 3.085 2.425 ;
            RECT 3.460 0.295 3.630 2.425 ;
            RECT 4.435 0.295 4.605 2.425 ;
            RECT 4.980 0.295 5.150 2.425 ;
            RECT 0.855 1.445 1.185 1.615 ;
            RECT 0.175 1.445 1.105 1.615 ;
            RECT 1.500 1.075 1.830 1.245 ;
            RECT 2.460 0.995 2.630 1.615 ;
            RECT 2.915 0.995 3.290 1.325 ;
            RECT 4.435 0.995 4.810 1.325 ;
            RECT 4.095 0.995 4.265 1.325 ;
            RECT 3.460 1.075 4.265 1.245 ;
            RECT 5.615 0.995 5.785 1.325 ;
            RECT 4.980 1.075 5.785 1.245 ;
            RECT 6.385 0.995 6.555 1.615 ;
            RECT 6.950 1.075 7.280 1.245 ;
        LAYER met1 ;
            RECT 0.875 1.415 2.690 1.645 ;
            RECT 1.520 1.045 4.665 1.275 ;
            RECT 2.855 1.415 6.615 1.645 ;
            RECT 5.555 1.045 7.260 1.275 ;
    END
END adslice_plsgen_1
END LIBRARY

