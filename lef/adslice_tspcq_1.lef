VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_tspcq_1
    CLASS CORE  ;
    FOREIGN adslice_tspcq_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 6.900 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.252000 ;
        PORT
            LAYER li1 ;
                RECT 1.065 1.445 1.235 1.855 ;
        END
    END CLK
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.126000 ;
        PORT
            LAYER li1 ;
                RECT 0.145 1.075 0.540 1.405 ;
        END
    END D
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.394850 ;
        PORT
            LAYER li1 ;
                RECT 6.560 0.295 6.785 2.425 ;
                RECT 6.310 0.295 6.640 0.805 ;
                RECT 6.310 1.915 6.640 2.425 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 6.900 0.240 ;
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
                RECT -0.190 1.305 7.090 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 6.900 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 6.900 0.085 ;
            RECT 0.000 2.635 6.900 2.805 ;
            RECT 0.175 2.175 0.345 2.720 ;
            RECT 1.515 2.175 1.685 2.720 ;
            RECT 2.470 2.175 2.640 2.720 ;
            RECT 3.805 2.175 3.975 2.720 ;
            RECT 5.010 1.835 5.180 2.720 ;
            RECT 5.960 1.835 6.130 2.720 ;
            RECT 0.625 0.000 0.795 0.545 ;
            RECT 3.085 0.000 3.255 0.545 ;
            RECT 4.985 0.000 5.155 0.545 ;
            RECT 5.960 0.000 6.130 0.885 ;
            RECT 0.095 0.295 0.425 0.465 ;
            RECT 0.095 0.295 0.265 0.895 ;
            RECT 0.095 0.725 1.455 0.895 ;
            RECT 1.285 0.795 1.455 1.125 ;
            RECT 0.710 0.725 0.880 2.425 ;
            RECT 0.710 2.255 1.215 2.425 ;
            RECT 1.360 0.295 1.805 0.465 ;
            RECT 1.635 0.295 1.805 0.805 ;
            RECT 1.635 0.635 2.045 0.805 ;
            RECT 1.865 0.635 2.045 2.425 ;
            RECT 1.900 2.255 2.230 2.425 ;
            RECT 1.865 1.620 2.880 1.790 ;
            RECT 2.710 1.120 2.880 1.790 ;
            RECT 2.055 0.295 2.385 0.465 ;
            RECT 2.225 0.295 2.395 1.440 ;
            RECT 2.225 0.755 4.365 0.925 ;
            RECT 4.195 0.755 4.365 1.335 ;
            RECT 2.980 2.255 3.310 2.425 ;
            RECT 3.060 0.755 3.230 2.425 ;
            RECT 3.910 0.295 4.240 0.465 ;
            RECT 3.990 0.295 4.160 0.925 ;
            RECT 2.565 0.255 2.735 0.585 ;
            RECT 3.535 0.255 3.705 0.585 ;
            RECT 4.455 0.295 4.785 0.465 ;
            RECT 4.330 2.255 4.660 2.425 ;
            RECT 4.535 0.295 4.705 2.425 ;
            RECT 3.415 1.505 4.705 1.675 ;
            RECT 3.415 1.120 3.585 1.675 ;
            RECT 4.535 1.200 5.395 1.370 ;
            RECT 5.225 1.120 5.395 1.450 ;
            RECT 5.360 0.295 5.690 0.465 ;
            RECT 5.360 1.915 5.690 2.425 ;
            RECT 5.565 0.295 5.735 2.425 ;
            RECT 5.565 1.200 6.345 1.370 ;
            RECT 6.175 1.120 6.345 1.450 ;
        LAYER met1 ;
            RECT 2.505 0.385 3.765 0.615 ;
    END
END adslice_tspcq_1
END LIBRARY

