VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plsgen_1
    CLASS CORE  ;
    FOREIGN adslice_plsgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 13.800 BY 2.720 ;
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
                RECT 10.265 0.425 10.435 2.425 ;
                RECT 10.295 0.295 10.625 0.465 ;
                RECT 12.210 0.295 12.540 0.465 ;
                RECT 10.295 2.255 10.625 2.425 ;
                RECT 11.350 2.255 11.680 2.425 ;
                RECT 12.640 2.255 12.970 2.425 ;
                RECT 10.375 0.295 10.545 2.425 ;
                RECT 11.430 1.785 11.600 2.425 ;
                RECT 12.290 0.295 12.460 0.885 ;
                RECT 12.720 1.785 12.890 2.425 ;
                RECT 10.375 0.715 12.460 0.885 ;
                RECT 10.375 1.785 12.890 1.955 ;
        END
    END PB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 13.800 0.240 ;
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
                RECT -0.190 1.305 13.990 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 13.800 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 13.800 0.085 ;
            RECT 0.000 2.635 13.800 2.805 ;
            RECT 0.175 0.000 0.345 0.545 ;
            RECT 0.525 0.295 0.855 0.465 ;
            RECT 1.090 0.000 1.260 0.545 ;
            RECT 2.055 0.000 2.225 0.545 ;
            RECT 4.945 0.000 5.115 0.545 ;
            RECT 5.295 0.295 5.625 0.465 ;
            RECT 5.920 0.000 6.090 0.545 ;
            RECT 7.420 0.295 7.750 0.465 ;
            RECT 8.020 0.000 8.190 0.545 ;
            RECT 8.370 0.295 8.700 0.465 ;
            RECT 8.995 0.000 9.165 0.545 ;
            RECT 9.345 0.295 9.675 0.465 ;
            RECT 9.855 0.000 10.025 0.545 ;
            RECT 11.430 0.000 11.600 0.545 ;
            RECT 13.150 0.000 13.320 0.545 ;
            RECT 0.175 2.175 0.345 2.720 ;
            RECT 0.525 2.255 0.855 2.425 ;
            RECT 2.055 2.175 2.225 2.720 ;
            RECT 3.635 2.175 3.805 2.720 ;
            RECT 4.945 2.175 5.115 2.720 ;
            RECT 5.295 2.255 5.625 2.425 ;
            RECT 5.805 2.175 5.975 2.720 ;
            RECT 7.070 2.175 7.240 2.720 ;
            RECT 7.420 2.255 7.750 2.425 ;
            RECT 8.020 2.175 8.190 2.720 ;
            RECT 8.370 2.255 8.700 2.425 ;
            RECT 8.935 2.175 9.105 2.720 ;
            RECT 9.345 2.255 9.675 2.425 ;
            RECT 10.900 2.175 11.070 2.720 ;
            RECT 11.860 2.175 12.030 2.720 ;
            RECT 13.150 2.175 13.320 2.720 ;
            RECT 1.240 0.995 1.410 1.325 ;
            RECT 2.055 0.995 2.225 1.325 ;
            RECT 2.055 1.075 2.225 1.615 ;
            RECT 2.765 1.075 3.095 1.245 ;
            RECT 3.635 0.995 3.805 1.325 ;
            RECT 3.635 1.075 3.805 1.615 ;
            RECT 4.685 0.995 4.855 1.325 ;
            RECT 6.010 0.995 6.180 1.325 ;
            RECT 8.110 0.995 8.280 1.325 ;
            RECT 9.085 0.995 9.255 1.325 ;
            RECT 10.715 1.075 11.045 1.245 ;
            RECT 11.350 1.075 11.680 1.245 ;
            RECT 11.430 1.075 11.600 1.615 ;
            RECT 12.210 1.075 12.540 1.245 ;
            RECT 13.060 0.995 13.230 1.325 ;
            RECT 13.060 1.075 13.230 1.615 ;
            RECT 0.605 0.295 0.775 2.425 ;
            RECT 0.605 1.075 1.410 1.245 ;
            RECT 5.375 0.295 5.545 2.425 ;
            RECT 5.375 1.075 6.180 1.245 ;
            RECT 7.500 0.295 7.670 2.425 ;
            RECT 7.500 1.075 8.280 1.245 ;
            RECT 8.450 0.295 8.620 2.425 ;
            RECT 8.450 1.075 9.255 1.245 ;
            RECT 9.425 0.295 9.595 2.425 ;
            RECT 2.055 1.445 3.805 1.615 ;
            RECT 11.430 1.445 13.230 1.615 ;
        LAYER met1 ;
            RECT 1.180 1.045 4.915 1.275 ;
            RECT 5.950 1.045 12.520 1.275 ;
            RECT 3.575 1.415 8.680 1.645 ;
            RECT 9.365 1.415 11.660 1.645 ;
    END
END adslice_plsgen_1
END LIBRARY

