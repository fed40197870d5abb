VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

MACRO acmira__buf_2
  CLASS CORE ;
  FOREIGN acmira__buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.187500 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.750 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495600 ;
    PORT
      LAYER li1 ;
        RECT 1.555 0.300 1.725 3.030 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.400 3.415 ;
        RECT 0.175 1.920 0.345 3.245 ;
        RECT 1.125 1.920 1.295 3.245 ;
        RECT 1.985 1.920 2.155 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 2.400 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.040 ;
        RECT 1.125 0.085 1.295 1.040 ;
        RECT 1.985 0.085 2.155 1.040 ;
        RECT 0.000 -0.085 2.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 2.400 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.605 1.645 0.775 2.710 ;
        RECT 0.605 1.315 1.285 1.645 ;
        RECT 0.605 0.500 0.775 1.315 ;
  END
END acmira__buf_2

MACRO acmira__decap_4
  CLASS CORE ;
  FOREIGN acmira__decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
        RECT 0.175 2.250 0.345 3.245 ;
        RECT 1.145 2.250 1.315 3.245 ;
        RECT 1.595 1.210 1.765 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.920 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.085 0.325 2.080 ;
        RECT 0.605 0.085 0.775 1.040 ;
        RECT 1.575 0.085 1.745 1.040 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.920 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__decap_4

MACRO acmira__decap_8
  CLASS CORE ;
  FOREIGN acmira__decap_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.840 3.415 ;
        RECT 0.175 2.250 0.345 3.245 ;
        RECT 3.065 2.250 3.235 3.245 ;
        RECT 3.515 1.210 3.685 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 3.840 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.085 0.325 2.080 ;
        RECT 0.605 0.085 0.775 1.040 ;
        RECT 3.495 0.085 3.665 1.040 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 3.840 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__decap_8

MACRO acmira__fill_1
  CLASS CORE ;
  FOREIGN acmira__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__fill_1

MACRO acmira__fill_2
  CLASS CORE ;
  FOREIGN acmira__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.960 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__fill_2

MACRO acmira__fill_4
  CLASS CORE ;
  FOREIGN acmira__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.920 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.920 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.920 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__fill_4

MACRO acmira__fill_8
  CLASS CORE ;
  FOREIGN acmira__fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 3.840 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 3.840 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 3.840 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__fill_8

MACRO acmira__inv_1
  CLASS CORE ;
  FOREIGN acmira__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.265500 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.469050 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.300 0.775 3.030 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.960 3.415 ;
        RECT 0.175 1.920 0.345 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.040 ;
        RECT 0.000 -0.085 0.960 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__inv_1

MACRO acmira__inv_2
  CLASS CORE ;
  FOREIGN acmira__inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.531000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.750 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.495600 ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.300 0.775 3.030 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 0.175 1.920 0.345 3.245 ;
        RECT 1.035 1.920 1.205 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.440 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.040 ;
        RECT 1.035 0.085 1.205 1.040 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.440 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__inv_2

MACRO acmira__inv_4
  CLASS CORE ;
  FOREIGN acmira__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.062000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.210 0.325 1.540 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.991200 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.670 0.775 3.030 ;
        RECT 1.465 1.670 1.635 3.030 ;
        RECT 0.605 1.500 1.635 1.670 ;
        RECT 0.605 0.300 0.775 1.500 ;
        RECT 1.465 0.300 1.635 1.500 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 2.400 3.415 ;
        RECT 0.175 1.920 0.345 3.245 ;
        RECT 1.035 1.920 1.205 3.245 ;
        RECT 1.895 1.920 2.065 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 2.400 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.040 ;
        RECT 1.035 0.085 1.205 1.040 ;
        RECT 1.895 0.085 2.065 1.040 ;
        RECT 0.000 -0.085 2.400 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 2.400 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
END acmira__inv_4

MACRO acmira__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN acmira__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
        RECT 0.155 2.165 0.325 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.085 0.325 1.155 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
END acmira__tap_1

MACRO acmira__tiehi_1
  CLASS CORE ;
  FOREIGN acmira__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.075000 ;
    ANTENNADIFFAREA 0.198750 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.750 0.775 2.710 ;
        RECT 0.155 1.580 0.775 1.750 ;
        RECT 0.155 1.420 0.325 1.580 ;
    END
  END HI
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 1.035 1.920 1.205 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.440 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.040 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.440 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 1.115 1.380 1.285 1.540 ;
        RECT 0.605 1.210 1.285 1.380 ;
        RECT 0.605 0.500 0.775 1.210 ;
  END
END acmira__tiehi_1

MACRO acmira__tielo_1
  CLASS CORE ;
  FOREIGN acmira__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.112500 ;
    ANTENNADIFFAREA 0.132500 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.380 1.285 1.540 ;
        RECT 0.605 1.210 1.285 1.380 ;
        RECT 0.605 0.500 0.775 1.210 ;
    END
  END LO
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 1.440 3.415 ;
        RECT 1.035 1.920 1.205 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.085 1.440 3.575 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.085 0.345 1.040 ;
        RECT 0.000 -0.085 1.440 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.245 1.440 0.245 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.245 3.330 ;
    END
  END VPB
  PIN VNB
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.245 0.245 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.605 1.750 0.775 2.710 ;
        RECT 0.155 1.580 0.775 1.750 ;
        RECT 0.155 1.420 0.325 1.580 ;
  END
END acmira__tielo_1

END LIBRARY
