VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plsgen_1
    CLASS CORE  ;
    FOREIGN adslice_plsgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 14.260 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN CLK
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.189000 ;
        PORT
            LAYER li1 ;
                RECT 0.145 0.765 0.315 1.325 ;
                RECT 0.265 0.995 0.435 1.325 ;
        END
    END CLK
    PIN P
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.877750 ;
        PORT
            LAYER li1 ;
                RECT 1.525 0.425 1.695 0.595 ;
                RECT 1.520 0.295 1.850 0.465 ;
                RECT 1.070 2.255 1.400 2.425 ;
                RECT 2.765 2.255 3.095 2.425 ;
                RECT 4.345 2.255 4.675 2.425 ;
                RECT 1.600 0.295 1.770 1.955 ;
                RECT 1.150 1.785 1.320 2.425 ;
                RECT 1.150 1.785 1.320 2.425 ;
                RECT 2.845 1.785 3.015 2.425 ;
                RECT 2.845 1.785 3.015 2.425 ;
                RECT 4.425 1.785 4.595 2.425 ;
                RECT 1.150 1.785 4.595 1.955 ;
        END
    END P
    PIN PB
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.928800 ;
        PORT
            LAYER li1 ;
                RECT 10.725 0.425 10.895 2.425 ;
                RECT 10.655 0.295 10.985 0.465 ;
                RECT 12.570 0.295 12.900 0.465 ;
                RECT 10.655 2.255 10.985 2.425 ;
                RECT 11.710 2.255 12.040 2.425 ;
                RECT 13.000 2.255 13.330 2.425 ;
                RECT 10.735 0.295 10.905 2.425 ;
                RECT 11.790 1.785 11.960 2.425 ;
                RECT 12.650 0.295 12.820 0.885 ;
                RECT 13.080 1.785 13.250 2.425 ;
                RECT 10.735 0.715 12.820 0.885 ;
                RECT 10.735 1.785 13.250 1.955 ;
        END
    END PB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 14.260 0.240 ;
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
                RECT -0.190 1.305 14.450 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 14.260 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 14.260 0.085 ;
            RECT 0.000 2.635 14.260 2.805 ;
            RECT 0.175 0.000 0.345 0.545 ;
            RECT 0.525 0.295 0.855 0.465 ;
            RECT 1.090 0.000 1.260 0.545 ;
            RECT 2.055 0.000 2.225 0.545 ;
            RECT 4.945 0.000 5.115 0.545 ;
            RECT 5.295 0.295 5.625 0.465 ;
            RECT 5.920 0.000 6.090 0.545 ;
            RECT 7.780 0.295 8.110 0.465 ;
            RECT 8.380 0.000 8.550 0.545 ;
            RECT 8.730 0.295 9.060 0.465 ;
            RECT 9.355 0.000 9.525 0.545 ;
            RECT 9.705 0.295 10.035 0.465 ;
            RECT 10.215 0.000 10.385 0.545 ;
            RECT 11.790 0.000 11.960 0.545 ;
            RECT 13.510 0.000 13.680 0.545 ;
            RECT 0.175 2.175 0.345 2.720 ;
            RECT 0.525 2.255 0.855 2.425 ;
            RECT 2.055 2.175 2.225 2.720 ;
            RECT 3.635 2.175 3.805 2.720 ;
            RECT 4.945 2.175 5.115 2.720 ;
            RECT 5.295 2.255 5.625 2.425 ;
            RECT 5.805 2.175 5.975 2.720 ;
            RECT 7.430 2.175 7.600 2.720 ;
            RECT 7.780 2.255 8.110 2.425 ;
            RECT 8.380 2.175 8.550 2.720 ;
            RECT 8.730 2.255 9.060 2.425 ;
            RECT 9.295 2.175 9.465 2.720 ;
            RECT 9.705 2.255 10.035 2.425 ;
            RECT 11.260 2.175 11.430 2.720 ;
            RECT 12.220 2.175 12.390 2.720 ;
            RECT 13.510 2.175 13.680 2.720 ;
            RECT 1.240 0.995 1.410 1.325 ;
            RECT 2.055 0.995 2.225 1.325 ;
            RECT 2.055 1.075 2.225 1.615 ;
            RECT 2.765 1.075 3.095 1.245 ;
            RECT 3.635 0.995 3.805 1.325 ;
            RECT 3.635 1.075 3.805 1.615 ;
            RECT 4.685 0.995 4.855 1.325 ;
            RECT 6.010 0.995 6.180 1.325 ;
            RECT 8.470 0.995 8.640 1.325 ;
            RECT 9.445 0.995 9.615 1.325 ;
            RECT 11.075 1.075 11.405 1.245 ;
            RECT 11.710 1.075 12.040 1.245 ;
            RECT 11.790 1.075 11.960 1.615 ;
            RECT 12.570 1.075 12.900 1.245 ;
            RECT 13.420 0.995 13.590 1.325 ;
            RECT 13.420 1.075 13.590 1.615 ;
            RECT 0.605 0.295 0.775 2.425 ;
            RECT 0.605 1.075 1.410 1.245 ;
            RECT 5.375 0.295 5.545 2.425 ;
            RECT 5.375 1.075 6.180 1.245 ;
            RECT 7.860 0.295 8.030 2.425 ;
            RECT 7.860 1.075 8.640 1.245 ;
            RECT 8.810 0.295 8.980 2.425 ;
            RECT 8.810 1.075 9.615 1.245 ;
            RECT 9.785 0.295 9.955 2.425 ;
            RECT 2.055 1.445 3.805 1.615 ;
            RECT 11.790 1.445 13.590 1.615 ;
        LAYER met1 ;
            RECT 1.180 1.045 4.915 1.275 ;
            RECT 5.950 1.045 12.880 1.275 ;
            RECT 3.575 1.415 9.040 1.645 ;
            RECT 9.725 1.415 12.020 1.645 ;
    END
END adslice_plsgen_1
END LIBRARY

