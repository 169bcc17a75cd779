VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plat_1
    CLASS CORE  ;
    FOREIGN adslice_plat_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 5.060 BY 2.720 ;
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
                RECT 1.515 1.660 1.845 1.830 ;
                RECT 1.525 1.660 1.695 1.955 ;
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
                RECT 4.745 0.295 4.915 2.425 ;
                RECT 4.550 0.295 4.880 0.805 ;
                RECT 4.550 1.575 4.880 2.425 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 5.060 0.240 ;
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
                RECT -0.190 1.305 5.250 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 5.060 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 5.060 0.085 ;
            RECT 0.000 2.635 5.060 2.805 ;
            RECT 0.175 1.495 0.345 2.720 ;
            RECT 0.175 0.000 0.345 0.465 ;
            RECT 0.095 0.295 0.425 0.465 ;
            RECT 2.715 2.175 2.885 2.720 ;
            RECT 2.715 0.000 2.885 0.545 ;
            RECT 4.175 1.835 4.345 2.720 ;
            RECT 4.175 0.000 4.345 0.545 ;
            RECT 1.150 1.495 1.320 1.825 ;
            RECT 1.150 1.210 1.320 1.745 ;
            RECT 1.560 0.295 1.890 0.465 ;
            RECT 1.640 0.295 1.810 1.380 ;
            RECT 1.150 1.210 3.075 1.380 ;
            RECT 2.905 0.995 3.075 1.380 ;
            RECT 3.090 0.295 3.420 0.465 ;
            RECT 3.090 2.255 3.420 2.425 ;
            RECT 2.310 1.580 2.480 1.910 ;
            RECT 2.310 1.660 2.480 2.005 ;
            RECT 2.310 1.830 3.555 2.005 ;
            RECT 3.170 1.830 3.340 2.425 ;
            RECT 3.170 0.295 3.420 0.805 ;
            RECT 3.385 0.635 3.555 2.005 ;
            RECT 3.725 0.295 3.895 2.425 ;
            RECT 3.645 2.255 3.975 2.425 ;
            RECT 3.645 0.295 3.975 0.465 ;
            RECT 3.725 1.075 4.575 1.245 ;
            RECT 4.405 0.995 4.575 1.325 ;
        LAYER met1 ;
            RECT 0.750 0.815 1.040 1.275 ;
            RECT 0.750 0.815 2.290 0.955 ;
            RECT 2.000 0.815 2.290 1.045 ;
    END
END adslice_plat_1
END LIBRARY

