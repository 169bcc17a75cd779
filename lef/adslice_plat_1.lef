VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO adslice_plat_1
    CLASS CORE  ;
    FOREIGN adslice_plat_1  ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.140 BY 2.720 ;
    SYMMETRY X Y ;
    SITE unithd ;
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        ANTENNAGATEAREA 0.189000 ;
        PORT
            LAYER li1 ;
                RECT 0.905 0.765 1.235 0.935 ;
                RECT 0.905 0.765 1.075 1.325 ;
        END
    END D
    PIN P
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.126000 ;
        PORT
            LAYER li1 ;
                RECT 1.525 0.765 2.035 0.935 ;
                RECT 1.865 0.765 2.035 1.095 ;
        END
    END P
    PIN PB
        DIRECTION INPUT ;
        USE CLOCK ;
        ANTENNAGATEAREA 0.189000 ;
        PORT
            LAYER li1 ;
                RECT 1.305 1.105 1.695 1.375 ;
                RECT 2.545 0.765 2.715 1.095 ;
        END
    END PB
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        ANTENNADIFFAREA 0.437250 ;
        PORT
            LAYER li1 ;
                RECT 0.095 0.295 0.425 0.805 ;
                RECT 0.095 1.915 0.425 2.425 ;
                RECT 0.085 0.295 0.255 2.425 ;
        END
    END Q
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 4.140 0.240 ;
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
                RECT -0.190 1.305 4.330 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 4.140 2.960 ;
        END
    END VPWR
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 4.140 0.085 ;
            RECT 0.000 2.635 4.140 2.805 ;
            RECT 0.675 2.175 0.845 2.720 ;
            RECT 0.675 0.000 0.845 0.465 ;
            RECT 0.595 0.295 0.925 0.465 ;
            RECT 3.250 2.175 3.420 2.720 ;
            RECT 3.250 0.000 3.420 0.465 ;
            RECT 3.170 0.295 3.500 0.465 ;
            RECT 2.125 0.295 2.455 0.465 ;
            RECT 2.205 0.295 2.375 2.425 ;
            RECT 2.125 2.255 2.455 2.425 ;
            RECT 0.425 1.545 3.580 1.715 ;
            RECT 0.425 0.995 0.595 1.715 ;
            RECT 3.410 1.535 3.580 1.865 ;
            RECT 3.670 0.295 4.000 0.465 ;
            RECT 3.750 0.295 3.920 2.425 ;
            RECT 3.670 2.255 4.000 2.425 ;
            RECT 3.025 0.995 3.195 1.325 ;
            RECT 3.025 0.635 3.195 1.245 ;
            RECT 3.025 0.635 3.920 0.805 ;
        LAYER met1 ;
            RECT 1.325 1.175 2.745 1.405 ;
            RECT 2.515 0.785 2.745 1.405 ;
    END
END adslice_plat_1
END LIBRARY

