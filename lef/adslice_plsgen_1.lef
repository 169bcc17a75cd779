VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plsgen_1
    CLASS CORE  ;
    FOREIGN adslice_plsgen_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 12.880 BY 2.720 ;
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
        ANTENNADIFFAREA 0.739000 ;
        PORT
            LAYER li1 ;
                RECT 1.525 0.425 1.695 0.595 ;
                RECT 1.520 0.295 1.850 0.465 ;
                RECT 1.070 2.255 1.400 2.425 ;
                RECT 2.765 2.255 3.095 2.425 ;
                RECT 1.600 0.295 1.770 1.955 ;
                RECT 1.150 1.785 1.320 2.425 ;
                RECT 2.845 1.785 3.015 2.425 ;
                RECT 1.150 1.785 3.015 1.955 ;
        END
    END P
    PIN PB
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.928800 ;
        PORT
            LAYER li1 ;
                RECT 9.345 0.425 9.515 2.425 ;
                RECT 9.285 0.295 9.615 0.465 ;
                RECT 11.200 0.295 11.530 0.465 ;
                RECT 9.285 2.255 9.615 2.425 ;
                RECT 10.340 2.255 10.670 2.425 ;
                RECT 11.630 2.255 11.960 2.425 ;
                RECT 9.365 0.295 9.535 2.425 ;
                RECT 10.420 1.785 10.590 2.425 ;
                RECT 11.280 0.295 11.450 0.885 ;
                RECT 11.710 1.785 11.880 2.425 ;
                RECT 9.365 0.715 11.450 0.885 ;
                RECT 9.365 1.785 11.880 1.955 ;
        END
    END PB
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 12.880 0.240 ;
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
                RECT -0.190 1.305 13.070 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 12.880 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 12.880 0.085 ;
            RECT 0.000 2.635 12.880 2.805 ;
            RECT 0.175 0.000 0.345 0.545 ;
            RECT 0.525 0.295 0.855 0.465 ;
            RECT 1.090 0.000 1.260 0.545 ;
            RECT 2.055 0.000 2.225 0.545 ;
            RECT 3.935 0.000 4.105 0.545 ;
            RECT 4.285 0.295 4.615 0.465 ;
            RECT 4.910 0.000 5.080 0.545 ;
            RECT 6.410 0.295 6.740 0.465 ;
            RECT 7.010 0.000 7.180 0.545 ;
            RECT 7.360 0.295 7.690 0.465 ;
            RECT 7.985 0.000 8.155 0.545 ;
            RECT 8.335 0.295 8.665 0.465 ;
            RECT 8.845 0.000 9.015 0.545 ;
            RECT 10.420 0.000 10.590 0.545 ;
            RECT 12.140 0.000 12.310 0.545 ;
            RECT 0.175 2.175 0.345 2.720 ;
            RECT 0.525 2.255 0.855 2.425 ;
            RECT 2.055 2.175 2.225 2.720 ;
            RECT 3.785 2.175 3.955 2.720 ;
            RECT 4.285 2.255 4.615 2.425 ;
            RECT 4.795 2.175 4.965 2.720 ;
            RECT 6.060 2.175 6.230 2.720 ;
            RECT 6.410 2.255 6.740 2.425 ;
            RECT 7.010 2.175 7.180 2.720 ;
            RECT 7.360 2.255 7.690 2.425 ;
            RECT 7.925 2.175 8.095 2.720 ;
            RECT 8.335 2.255 8.665 2.425 ;
            RECT 9.890 2.175 10.060 2.720 ;
            RECT 10.850 2.175 11.020 2.720 ;
            RECT 12.140 2.175 12.310 2.720 ;
            RECT 1.240 0.995 1.410 1.325 ;
            RECT 2.055 0.995 2.225 1.325 ;
            RECT 2.055 1.075 2.225 1.615 ;
            RECT 2.765 1.075 3.095 1.245 ;
            RECT 3.545 0.995 3.715 1.325 ;
            RECT 3.545 1.075 3.715 1.615 ;
            RECT 4.025 0.995 4.195 1.325 ;
            RECT 5.000 0.995 5.170 1.325 ;
            RECT 7.100 0.995 7.270 1.325 ;
            RECT 8.075 0.995 8.245 1.325 ;
            RECT 9.705 1.075 10.035 1.245 ;
            RECT 10.340 1.075 10.670 1.245 ;
            RECT 10.420 1.075 10.590 1.615 ;
            RECT 11.200 1.075 11.530 1.245 ;
            RECT 12.050 0.995 12.220 1.325 ;
            RECT 12.050 1.075 12.220 1.615 ;
            RECT 0.605 0.295 0.775 2.425 ;
            RECT 0.605 1.075 1.410 1.245 ;
            RECT 4.365 0.295 4.535 2.425 ;
            RECT 4.365 1.075 5.170 1.245 ;
            RECT 6.490 0.295 6.660 2.425 ;
            RECT 6.490 1.075 7.270 1.245 ;
            RECT 7.440 0.295 7.610 2.425 ;
            RECT 7.440 1.075 8.245 1.245 ;
            RECT 8.415 0.295 8.585 2.425 ;
            RECT 2.055 1.445 3.715 1.615 ;
            RECT 10.420 1.445 12.220 1.615 ;
        LAYER met1 ;
            RECT 1.180 1.045 4.255 1.275 ;
            RECT 4.940 1.045 11.510 1.275 ;
            RECT 3.485 1.415 7.670 1.645 ;
            RECT 8.355 1.415 10.650 1.645 ;
    END
END adslice_plsgen_1
END LIBRARY

