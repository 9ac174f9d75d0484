VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE TufradHvSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END TufradHvSite

MACRO tuf_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.2873 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.8 0.87 2.1 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.46 1.215 4.58 ;
        RECT 1.215 1.845 1.345 2.055 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 0 4.8 1.44 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
    END
  END VSS
END tuf_inv_1

MACRO tuf_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_inv_2 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.5745 ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.8 1.83 2.1 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.46 1.28 1.845 ;
        RECT 1.055 1.845 1.345 2.055 ;
        RECT 1.12 2.055 1.28 4.58 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 2.015 2.955 2.175 4.8 ;
        RECT 0 4.8 2.4 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
        RECT 2.015 0.24 2.175 1.665 ;
    END
  END VSS
END tuf_inv_2

MACRO tuf_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_inv_4 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.1490 ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.8 2.79 2.1 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.46 1.28 2.565 ;
        RECT 3.04 0.46 3.2 4.58 ;
        RECT 1.12 2.565 3.04 2.775 ;
        RECT 1.12 2.775 1.28 4.58 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 2.08 2.955 2.24 4.8 ;
        RECT 3.935 2.955 4.095 4.8 ;
        RECT 0 4.8 4.32 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 4.32 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
        RECT 2.08 0.24 2.24 1.665 ;
        RECT 3.935 0.24 4.095 1.665 ;
    END
  END VSS
END tuf_inv_4

MACRO tuf_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_buf_2 0 0 ;
  SIZE 3.36 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.2873 ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.8 2.79 2.1 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.46 1.28 1.845 ;
        RECT 1.055 1.845 1.345 2.055 ;
        RECT 1.12 2.055 1.28 4.58 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 2.08 2.955 2.24 4.8 ;
        RECT 0 4.8 3.36 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.36 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
        RECT 2.08 0.24 2.24 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.975 0.46 3.135 4.58 ;
      RECT 1.53 2.52 1.83 2.565 ;
      RECT 1.53 2.565 2.975 2.775 ;
      RECT 1.53 2.775 1.83 2.82 ;
  END
END tuf_buf_2

MACRO tuf_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_buf_4 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.2873 ;
    PORT
      LAYER Metal1 ;
        RECT 4.41 1.8 4.71 2.1 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.46 1.28 1.845 ;
        RECT 3.04 0.46 3.2 4.58 ;
        RECT 1.12 1.845 3.04 2.055 ;
        RECT 1.12 2.055 1.28 4.58 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 2.08 2.955 2.24 4.8 ;
        RECT 4 2.955 4.16 4.8 ;
        RECT 0 4.8 5.28 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 5.28 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
        RECT 2.08 0.24 2.24 1.665 ;
        RECT 4 0.24 4.16 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.895 0.46 5.055 4.58 ;
      RECT 3.45 2.52 3.75 2.565 ;
      RECT 3.45 2.565 4.895 2.775 ;
      RECT 3.45 2.775 3.75 2.82 ;
  END
END tuf_buf_4

MACRO tuf_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_nand2_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.1230 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 2.52 0.87 2.82 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.1230 ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.8 1.83 2.1 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 0.525 0.385 2.055 ;
        RECT 0.385 1.845 1.28 2.055 ;
        RECT 1.12 2.055 1.28 4.395 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 2.015 2.955 2.175 4.8 ;
        RECT 0 4.8 2.4 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
        RECT 2.015 0.24 2.175 1.665 ;
    END
  END VSS
END tuf_nand2_1

MACRO tuf_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_nor2_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0130 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 2.52 0.87 2.82 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.0130 ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.8 1.83 2.1 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 0.965 1.28 2.055 ;
        RECT 0.225 1.845 1.12 2.055 ;
        RECT 0.225 2.055 0.385 4.58 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 2.955 2.175 4.8 ;
        RECT 0 4.8 2.4 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
        RECT 2.015 0.24 2.175 1.665 ;
    END
  END VSS
END tuf_nor2_1

MACRO tuf_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN tuf_tiehi 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.8 0.87 2.055 ;
        RECT 0.87 1.845 1.215 2.055 ;
        RECT 0.57 2.055 0.87 2.1 ;
        RECT 1.055 2.055 1.215 4.395 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 0 4.8 1.44 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
        RECT 1.055 0.24 1.215 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.225 0.965 0.385 2.565 ;
      RECT 0.57 2.52 0.87 2.82 ;
      RECT 0.225 2.565 0.57 2.775 ;
  END
END tuf_tiehi

MACRO tuf_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN tuf_tielo 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 0.965 0.385 2.565 ;
        RECT 0.57 2.52 0.87 2.82 ;
        RECT 0.225 2.565 0.57 2.775 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 0 4.8 1.44 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
        RECT 1.055 0.24 1.215 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.57 1.8 0.87 2.055 ;
      RECT 0.87 1.845 1.215 2.055 ;
      RECT 0.57 2.055 0.87 2.1 ;
      RECT 1.055 2.055 1.215 4.395 ;
  END
END tuf_tielo

MACRO tuf_decap_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tuf_decap_4 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 2.955 1.28 4.8 ;
        RECT 2.015 2.955 2.175 4.8 ;
        RECT 0 4.8 2.4 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 2.4 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.055 0.965 1.215 2.565 ;
      RECT 0.57 1.8 0.87 2.1 ;
      RECT 0.225 1.845 0.57 2.055 ;
      RECT 0.225 2.055 0.385 4.395 ;
      RECT 0.57 2.52 0.87 2.565 ;
      RECT 1.53 2.52 1.83 2.82 ;
      RECT 0.57 2.565 1.53 2.775 ;
      RECT 0.57 2.775 0.87 2.82 ;
  END
END tuf_decap_4

MACRO tuf_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tuf_decap_8 0 0 ;
  SIZE 5.28 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 1.12 2.955 1.28 4.8 ;
        RECT 2.08 2.955 2.24 4.8 ;
        RECT 0 4.8 5.28 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 5.28 0.24 ;
        RECT 3.04 0.24 3.2 1.665 ;
        RECT 4 0.24 4.16 1.665 ;
        RECT 4.895 0.24 5.055 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.145 0.965 2.305 2.565 ;
      RECT 2.49 1.8 2.79 1.845 ;
      RECT 3.45 1.8 3.75 1.845 ;
      RECT 4.41 1.8 4.71 2.1 ;
      RECT 2.49 1.845 4.41 2.055 ;
      RECT 2.49 2.055 2.79 2.1 ;
      RECT 2.975 2.055 3.135 4.395 ;
      RECT 3.45 2.055 3.75 2.1 ;
      RECT 0.57 2.52 0.87 2.565 ;
      RECT 1.53 2.52 1.83 2.565 ;
      RECT 2.49 2.52 2.79 2.82 ;
      RECT 0.57 2.565 2.49 2.775 ;
      RECT 0.57 2.775 0.87 2.82 ;
      RECT 1.53 2.775 1.83 2.82 ;
  END
END tuf_decap_8

MACRO tuf_antenna
  CLASS CORE ANTENNACELL ;
  ORIGIN 0 0 ;
  FOREIGN tuf_antenna 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.295 0.87 1.595 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.44 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.44 0.24 ;
    END
  END VSS
END tuf_antenna

MACRO tuf_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tuf_tap 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.49 0.24 1.43 0.62 ;
      RECT 0.49 4.36 1.43 4.8 ;
  END
END tuf_tap

MACRO tuf_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tuf_fill_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.48 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VSS
END tuf_fill_1

MACRO tuf_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tuf_fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 0.96 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 0.96 0.24 ;
    END
  END VSS
END tuf_fill_2

MACRO tuf_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tuf_fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 1.92 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 1.92 0.24 ;
    END
  END VSS
END tuf_fill_4

MACRO tuf_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN tuf_fill_8 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.8 3.84 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 3.84 0.24 ;
    END
  END VSS
END tuf_fill_8

MACRO tuf_c3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_c3_1 0 0 ;
  SIZE 7.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9250 ;
    PORT
      LAYER Metal1 ;
        RECT 0.57 1.8 0.87 2.1 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9250 ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 1.8 1.83 2.1 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9250 ;
    PORT
      LAYER Metal1 ;
        RECT 2.49 1.8 2.79 2.1 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.815 0.965 6.975 4.395 ;
        RECT 5.37 2.52 5.67 2.565 ;
        RECT 5.37 2.565 6.815 2.775 ;
        RECT 5.37 2.775 5.67 2.82 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 2.955 0.385 4.8 ;
        RECT 5.92 2.955 6.08 4.8 ;
        RECT 0 4.8 7.2 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 7.2 0.24 ;
        RECT 0.225 0.24 0.385 1.665 ;
        RECT 5.92 0.24 6.08 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.04 1.405 3.2 1.845 ;
      RECT 6.33 1.8 6.63 2.1 ;
      RECT 3.04 1.845 6.33 2.055 ;
      RECT 3.04 2.055 3.2 3.215 ;
  END
END tuf_c3_1

MACRO tuf_dlhr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_dlhr_1 0 0 ;
  SIZE 19.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 0.965 4.185 1.255 ;
        RECT 18.815 0.965 18.975 4.395 ;
        RECT 4 1.255 4.16 4.165 ;
        RECT 18.975 2.525 19.065 2.815 ;
        RECT 19.065 2.565 19.105 2.775 ;
        RECT 3.975 4.165 4.185 4.455 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 4.1530 ;
    PORT
      LAYER Metal1 ;
        RECT 5.37 2.52 5.67 2.82 ;
        RECT 11.61 2.52 11.91 2.82 ;
        RECT 5.44 2.82 5.6 3.345 ;
        RECT 11.68 2.82 11.84 3.215 ;
        RECT 11.655 3.215 11.865 3.505 ;
        RECT 5.415 3.345 5.625 3.635 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.575 0.695 13.785 0.985 ;
        RECT 13.6 0.985 13.76 1.8 ;
        RECT 13.53 1.8 13.83 2.1 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 2.955 1.28 4.8 ;
        RECT 6.88 2.955 7.04 4.8 ;
        RECT 9.28 2.955 9.44 4.8 ;
        RECT 14.08 2.955 14.24 4.8 ;
        RECT 0 4.8 19.2 5.28 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 19.2 0.24 ;
        RECT 1.12 0.24 1.28 1.665 ;
        RECT 6.88 0.24 7.04 1.665 ;
        RECT 9.28 0.24 9.44 1.665 ;
        RECT 14.08 0.24 14.24 1.665 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.615 0.575 0.825 0.865 ;
      RECT 4.935 0.575 5.145 0.865 ;
      RECT 17.895 0.695 18.105 0.985 ;
      RECT 0.64 0.865 0.8 1.8 ;
      RECT 4.96 0.865 5.12 4.165 ;
      RECT 0.225 0.965 0.385 1.115 ;
      RECT 3.04 0.965 3.2 4.165 ;
      RECT 7.775 0.965 7.935 1.395 ;
      RECT 8.385 0.965 8.545 1.115 ;
      RECT 3.015 0.985 3.04 1.275 ;
      RECT 3.2 0.985 3.225 1.275 ;
      RECT 7.335 0.985 7.545 1.275 ;
      RECT 17.92 0.985 18.08 4.395 ;
      RECT 0.2 1.115 0.41 1.405 ;
      RECT 1.575 1.115 1.785 1.405 ;
      RECT 8.36 1.115 8.57 1.405 ;
      RECT 11.655 1.115 11.865 1.405 ;
      RECT 17.415 1.115 17.625 1.405 ;
      RECT 7.36 1.275 7.52 1.8 ;
      RECT 2.535 1.395 2.745 1.8 ;
      RECT 5.415 1.395 5.625 1.8 ;
      RECT 6.375 1.395 6.585 1.8 ;
      RECT 7.75 1.395 7.96 1.685 ;
      RECT 0.225 1.405 0.385 2.935 ;
      RECT 1.6 1.405 1.76 1.8 ;
      RECT 8.385 1.405 8.545 3.635 ;
      RECT 11.2 1.405 11.36 4.055 ;
      RECT 11.68 1.405 11.84 1.8 ;
      RECT 17.44 1.405 17.6 1.8 ;
      RECT 8.775 1.535 8.985 1.8 ;
      RECT 10.695 1.535 10.905 1.8 ;
      RECT 18.375 1.535 18.585 1.8 ;
      RECT 7.775 1.685 7.935 3.755 ;
      RECT 0.57 1.8 0.87 2.1 ;
      RECT 1.53 1.8 1.83 2.1 ;
      RECT 2.49 1.8 2.79 2.1 ;
      RECT 3.45 1.8 3.75 2.1 ;
      RECT 4.41 1.8 4.71 2.1 ;
      RECT 5.37 1.8 5.67 2.1 ;
      RECT 6.33 1.8 6.63 2.1 ;
      RECT 7.29 1.8 7.59 2.1 ;
      RECT 8.73 1.8 9.03 2.1 ;
      RECT 10.65 1.8 10.95 2.1 ;
      RECT 11.61 1.8 11.91 2.1 ;
      RECT 17.37 1.8 17.67 2.1 ;
      RECT 18.33 1.8 18.63 2.1 ;
      RECT 3.495 2.1 3.705 2.245 ;
      RECT 4.455 2.1 4.665 2.245 ;
      RECT 0.57 2.52 0.87 2.82 ;
      RECT 1.53 2.52 1.83 2.82 ;
      RECT 2.49 2.52 2.79 2.82 ;
      RECT 3.45 2.52 3.75 2.82 ;
      RECT 4.41 2.52 4.71 2.82 ;
      RECT 6.33 2.52 6.63 2.82 ;
      RECT 7.29 2.52 7.59 2.82 ;
      RECT 8.73 2.52 9.03 2.82 ;
      RECT 9.69 2.52 9.99 2.82 ;
      RECT 10.65 2.52 10.95 2.82 ;
      RECT 12.57 2.52 12.87 2.82 ;
      RECT 14.49 2.52 14.79 2.82 ;
      RECT 15.45 2.52 15.75 2.82 ;
      RECT 16.41 2.52 16.71 2.82 ;
      RECT 17.37 2.52 17.67 2.82 ;
      RECT 18.33 2.52 18.63 2.82 ;
      RECT 0.64 2.82 0.8 4.165 ;
      RECT 1.6 2.82 1.76 3.755 ;
      RECT 2.56 2.82 2.72 3.345 ;
      RECT 6.375 2.82 6.585 3.225 ;
      RECT 7.36 2.82 7.52 4.165 ;
      RECT 8.8 2.82 8.96 3.215 ;
      RECT 9.735 2.82 9.945 3.085 ;
      RECT 10.72 2.82 10.88 3.635 ;
      RECT 12.615 2.82 12.825 3.085 ;
      RECT 16.48 2.82 16.64 4.055 ;
      RECT 17.44 2.82 17.6 3.215 ;
      RECT 18.4 2.82 18.56 3.635 ;
      RECT 0.2 2.935 0.41 3.225 ;
      RECT 8.775 3.215 8.985 3.505 ;
      RECT 17.415 3.215 17.625 3.505 ;
      RECT 0.225 3.225 0.385 4.395 ;
      RECT 2.535 3.345 2.745 3.635 ;
      RECT 8.36 3.635 8.57 3.925 ;
      RECT 10.695 3.635 10.905 3.925 ;
      RECT 18.375 3.635 18.585 3.925 ;
      RECT 1.575 3.755 1.785 4.045 ;
      RECT 7.75 3.755 7.96 4.045 ;
      RECT 8.385 3.925 8.545 4.395 ;
      RECT 7.775 4.045 7.935 4.395 ;
      RECT 11.175 4.055 11.385 4.345 ;
      RECT 16.455 4.055 16.665 4.345 ;
      RECT 0.615 4.165 0.825 4.455 ;
      RECT 3.015 4.165 3.225 4.455 ;
      RECT 4.935 4.165 5.145 4.455 ;
      RECT 7.335 4.165 7.545 4.455 ;
    LAYER Metal2 ;
      RECT 0.36 0.62 1.08 0.82 ;
      RECT 4.68 0.62 5.4 0.82 ;
      RECT 13.535 0.74 18.145 0.94 ;
      RECT 2.76 1.03 3.48 1.23 ;
      RECT 7.08 1.03 7.8 1.23 ;
      RECT 0.16 1.16 1.825 1.36 ;
      RECT 8.32 1.16 17.665 1.36 ;
      RECT 5.42 1.395 5.62 2.815 ;
      RECT 2.28 1.44 3 1.64 ;
      RECT 5.16 1.44 5.42 1.64 ;
      RECT 5.62 1.44 5.88 1.64 ;
      RECT 6.12 1.44 6.84 1.64 ;
      RECT 7.335 1.44 8.055 1.64 ;
      RECT 8.735 1.58 18.625 1.78 ;
      RECT 2.54 1.955 2.74 3.39 ;
      RECT 3.24 2 3.96 2.2 ;
      RECT 4.2 2 4.92 2.2 ;
      RECT 18.375 2.525 19.095 2.815 ;
      RECT 3.24 2.57 3.96 2.77 ;
      RECT 4.2 2.57 4.92 2.77 ;
      RECT 14.28 2.57 15 2.77 ;
      RECT 15.24 2.57 15.96 2.77 ;
      RECT 9.695 2.84 12.865 3.04 ;
      RECT 0.105 2.98 0.825 3.18 ;
      RECT 6.12 2.98 6.84 3.18 ;
      RECT 8.735 3.26 17.665 3.46 ;
      RECT 2.28 3.39 3 3.59 ;
      RECT 5.16 3.39 5.88 3.59 ;
      RECT 2.54 3.59 2.74 3.635 ;
      RECT 8.32 3.68 18.625 3.88 ;
      RECT 1.32 3.8 2.04 4 ;
      RECT 7.335 3.8 8.055 4 ;
      RECT 11.135 4.1 16.705 4.3 ;
      RECT 0.36 4.21 1.08 4.41 ;
      RECT 2.76 4.21 3.48 4.41 ;
      RECT 3.72 4.21 4.44 4.41 ;
      RECT 4.68 4.21 5.4 4.41 ;
      RECT 7.08 4.21 7.8 4.41 ;
    LAYER Metal3 ;
      RECT 0.575 0.62 5.185 0.82 ;
      RECT 2.975 1.03 7.585 1.23 ;
      RECT 8.265 1.16 8.985 1.36 ;
      RECT 2.495 1.44 5.665 1.64 ;
      RECT 6.335 1.44 8 1.64 ;
      RECT 10.44 1.58 11.16 1.78 ;
      RECT 2.495 2 4.705 2.2 ;
      RECT 18.375 2.525 19.095 2.815 ;
      RECT 3.455 2.57 5.665 2.77 ;
      RECT 14.28 2.57 15 2.77 ;
      RECT 15.24 2.57 15.96 2.77 ;
      RECT 9.48 2.84 10.2 3.04 ;
      RECT 0.16 2.98 6.625 3.18 ;
      RECT 2.495 3.39 5.665 3.59 ;
      RECT 1.535 3.8 8 4 ;
      RECT 0.575 4.21 3.265 4.41 ;
      RECT 3.72 4.21 4.44 4.41 ;
      RECT 4.895 4.21 7.585 4.41 ;
    LAYER Metal4 ;
      RECT 3.02 0.77 3.22 1.495 ;
      RECT 9.74 0.985 9.94 3.085 ;
      RECT 8.365 1.065 8.565 1.79 ;
      RECT 2.54 1.205 2.74 1.93 ;
      RECT 7.755 1.395 7.955 2.735 ;
      RECT 10.7 1.525 10.9 2.25 ;
      RECT 3.5 1.735 3.7 2.46 ;
      RECT 14.54 2.27 14.74 2.995 ;
      RECT 15.5 2.515 15.7 3.24 ;
      RECT 18.86 2.525 19.06 3.985 ;
      RECT 0.205 2.72 0.405 3.445 ;
      RECT 3.98 3.695 4.18 4.455 ;
    LAYER Metal5 ;
      RECT 3.02 0.985 3.22 1.03 ;
      RECT 9.74 0.985 9.94 1.275 ;
      RECT 2.975 1.03 9.74 1.23 ;
      RECT 9.94 1.03 9.985 1.23 ;
      RECT 3.02 1.23 3.22 1.275 ;
      RECT 2.54 1.445 2.74 1.49 ;
      RECT 8.365 1.445 8.565 1.735 ;
      RECT 2.495 1.49 8.365 1.69 ;
      RECT 8.565 1.49 8.61 1.69 ;
      RECT 2.54 1.69 2.74 1.735 ;
      RECT 3.5 1.945 3.7 1.99 ;
      RECT 10.7 1.945 10.9 2.235 ;
      RECT 3.455 1.99 10.7 2.19 ;
      RECT 10.9 1.99 10.945 2.19 ;
      RECT 3.5 2.19 3.7 2.235 ;
      RECT 7.755 2.445 7.955 2.49 ;
      RECT 14.54 2.445 14.74 2.735 ;
      RECT 7.71 2.49 14.54 2.69 ;
      RECT 14.74 2.49 14.785 2.69 ;
      RECT 7.755 2.69 7.955 2.735 ;
      RECT 0.205 2.935 0.405 2.98 ;
      RECT 15.5 2.935 15.7 3.225 ;
      RECT 0.16 2.98 15.5 3.18 ;
      RECT 15.7 2.98 15.745 3.18 ;
      RECT 0.205 3.18 0.405 3.225 ;
      RECT 3.98 3.695 4.18 3.74 ;
      RECT 18.86 3.695 19.06 3.985 ;
      RECT 3.935 3.74 18.86 3.94 ;
      RECT 19.06 3.74 19.095 3.94 ;
      RECT 3.98 3.94 4.18 3.985 ;
  END
END tuf_dlhr_1

MACRO tuf_dfhr_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_dfhr_1 0 0 ;
  SIZE 19.2 BY 10.08 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 0.965 4.185 1.255 ;
        RECT 18.815 0.965 18.975 4.395 ;
        RECT 4 1.255 4.16 4.165 ;
        RECT 18.975 2.525 19.065 2.815 ;
        RECT 19.065 2.565 19.105 2.775 ;
        RECT 3.975 4.165 4.185 4.455 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 7.6550 ;
    PORT
      LAYER Metal1 ;
        RECT 3.45 2.52 3.75 2.82 ;
        RECT 10.65 2.52 10.95 2.82 ;
        RECT 3.52 2.82 3.68 3.345 ;
        RECT 10.72 2.82 10.88 3.215 ;
        RECT 10.695 3.215 10.905 3.505 ;
        RECT 3.495 3.345 3.705 3.635 ;
        RECT 2.535 6.445 2.745 6.735 ;
        RECT 15.495 6.575 15.705 6.865 ;
        RECT 2.56 6.735 2.72 7.26 ;
        RECT 15.52 6.865 15.68 7.26 ;
        RECT 2.49 7.26 2.79 7.56 ;
        RECT 15.45 7.26 15.75 7.56 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.575 5.735 13.785 6.025 ;
        RECT 13.6 6.025 13.76 7.26 ;
        RECT 13.53 7.26 13.83 7.56 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 2.955 1.28 4.8 ;
        RECT 6.88 2.955 7.04 4.8 ;
        RECT 9.28 2.955 9.44 4.8 ;
        RECT 14.08 2.955 14.24 4.8 ;
        RECT 0 4.8 19.2 5.28 ;
        RECT 1.12 5.28 1.28 7.125 ;
        RECT 6.88 5.28 7.04 7.125 ;
        RECT 13.12 5.28 13.28 7.125 ;
        RECT 17.855 5.28 18.015 7.125 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 19.2 0.24 ;
        RECT 1.12 0.24 1.28 1.665 ;
        RECT 6.88 0.24 7.04 1.665 ;
        RECT 9.28 0.24 9.44 1.665 ;
        RECT 14.08 0.24 14.24 1.665 ;
        RECT 1.12 8.415 1.28 9.84 ;
        RECT 6.88 8.415 7.04 9.84 ;
        RECT 13.12 8.415 13.28 9.84 ;
        RECT 17.855 8.415 18.015 9.84 ;
        RECT 0 9.84 19.2 10.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.575 0.41 0.865 ;
      RECT 1.575 0.575 1.785 0.865 ;
      RECT 3.015 0.575 3.225 0.865 ;
      RECT 7.335 0.575 7.545 0.865 ;
      RECT 8.36 0.695 8.57 0.985 ;
      RECT 10.695 0.695 10.905 0.985 ;
      RECT 18.375 0.695 18.585 0.985 ;
      RECT 0.225 0.865 0.385 1.665 ;
      RECT 1.6 0.865 1.76 1.8 ;
      RECT 3.04 0.865 3.2 4.165 ;
      RECT 7.36 0.865 7.52 1.8 ;
      RECT 4.96 0.965 5.12 4.165 ;
      RECT 7.775 0.965 7.935 1.115 ;
      RECT 17.92 0.965 18.08 3.635 ;
      RECT 0.615 0.985 0.825 1.275 ;
      RECT 4.935 0.985 4.96 1.275 ;
      RECT 5.12 0.985 5.145 1.275 ;
      RECT 8.385 0.985 8.545 4.055 ;
      RECT 10.72 0.985 10.88 1.8 ;
      RECT 18.4 0.985 18.56 1.8 ;
      RECT 6.375 1.115 6.585 1.405 ;
      RECT 7.75 1.115 7.96 1.405 ;
      RECT 0.64 1.275 0.8 1.8 ;
      RECT 3.495 1.395 3.705 1.8 ;
      RECT 4.455 1.395 4.665 1.8 ;
      RECT 6.4 1.405 6.56 1.8 ;
      RECT 7.775 1.405 7.935 3.755 ;
      RECT 11.2 1.405 11.36 1.535 ;
      RECT 11.175 1.535 11.385 1.825 ;
      RECT 16.455 1.535 16.665 1.8 ;
      RECT 0.57 1.8 0.87 2.1 ;
      RECT 1.53 1.8 1.83 2.1 ;
      RECT 2.49 1.8 2.79 2.1 ;
      RECT 3.45 1.8 3.75 2.1 ;
      RECT 4.41 1.8 4.71 2.1 ;
      RECT 5.37 1.8 5.67 2.1 ;
      RECT 6.33 1.8 6.63 2.1 ;
      RECT 7.29 1.8 7.59 2.1 ;
      RECT 8.73 1.8 9.03 2.1 ;
      RECT 10.65 1.8 10.95 2.1 ;
      RECT 11.61 1.8 11.91 2.1 ;
      RECT 16.41 1.8 16.71 2.1 ;
      RECT 17.37 1.8 17.67 2.1 ;
      RECT 18.33 1.8 18.63 2.1 ;
      RECT 11.2 1.825 11.36 3.215 ;
      RECT 2.535 2.1 2.745 2.245 ;
      RECT 5.415 2.1 5.625 2.245 ;
      RECT 8.775 2.1 8.985 2.245 ;
      RECT 11.655 2.1 11.865 2.245 ;
      RECT 17.415 2.1 17.625 2.245 ;
      RECT 9.735 2.375 9.945 2.52 ;
      RECT 12.615 2.375 12.825 2.52 ;
      RECT 0.57 2.52 0.87 2.82 ;
      RECT 1.53 2.52 1.83 2.82 ;
      RECT 2.49 2.52 2.79 2.82 ;
      RECT 4.41 2.52 4.71 2.82 ;
      RECT 5.37 2.52 5.67 2.82 ;
      RECT 6.33 2.52 6.63 2.82 ;
      RECT 7.29 2.52 7.59 2.82 ;
      RECT 8.73 2.52 9.03 2.82 ;
      RECT 9.69 2.52 9.99 2.82 ;
      RECT 11.61 2.52 11.91 2.82 ;
      RECT 12.57 2.52 12.87 2.82 ;
      RECT 13.53 2.52 13.83 2.82 ;
      RECT 14.49 2.52 14.79 2.82 ;
      RECT 15.45 2.52 15.75 2.82 ;
      RECT 17.37 2.52 17.67 2.82 ;
      RECT 18.33 2.52 18.63 2.82 ;
      RECT 0.64 2.82 0.8 4.165 ;
      RECT 1.6 2.82 1.76 3.755 ;
      RECT 4.48 2.82 4.64 3.345 ;
      RECT 6.375 2.82 6.585 3.225 ;
      RECT 7.36 2.82 7.52 4.165 ;
      RECT 8.8 2.82 8.96 3.215 ;
      RECT 11.68 2.82 11.84 4.055 ;
      RECT 13.6 2.82 13.76 3.635 ;
      RECT 17.44 2.82 17.6 4.055 ;
      RECT 18.4 2.82 18.56 3.215 ;
      RECT 0.2 2.935 0.41 3.225 ;
      RECT 8.775 3.215 8.985 3.505 ;
      RECT 18.375 3.215 18.585 3.505 ;
      RECT 0.225 3.225 0.385 4.395 ;
      RECT 4.455 3.345 4.665 3.635 ;
      RECT 13.575 3.635 13.785 3.925 ;
      RECT 17.895 3.635 18.105 3.925 ;
      RECT 1.575 3.755 1.785 4.045 ;
      RECT 7.75 3.755 7.96 4.045 ;
      RECT 17.92 3.925 18.08 4.395 ;
      RECT 7.775 4.045 7.935 4.395 ;
      RECT 8.36 4.055 8.57 4.345 ;
      RECT 11.655 4.055 11.865 4.345 ;
      RECT 17.415 4.055 17.625 4.345 ;
      RECT 0.615 4.165 0.825 4.455 ;
      RECT 3.015 4.165 3.225 4.455 ;
      RECT 4.935 4.165 5.145 4.455 ;
      RECT 7.335 4.165 7.545 4.455 ;
      RECT 8.385 4.345 8.545 4.395 ;
      RECT 0.615 5.625 0.825 5.915 ;
      RECT 3.015 5.625 3.225 5.915 ;
      RECT 3.975 5.625 4.185 5.915 ;
      RECT 4.935 5.625 5.145 5.915 ;
      RECT 7.335 5.625 7.545 5.915 ;
      RECT 0.225 5.685 0.385 6.035 ;
      RECT 7.775 5.685 7.935 6.855 ;
      RECT 8.385 5.685 8.545 6.575 ;
      RECT 9.28 5.685 9.44 5.735 ;
      RECT 9.255 5.735 9.465 6.025 ;
      RECT 14.535 5.735 14.745 6.025 ;
      RECT 17.415 5.735 17.625 6.025 ;
      RECT 0.64 5.915 0.8 7.26 ;
      RECT 3.04 5.915 3.2 9.215 ;
      RECT 4 5.915 4.16 8.675 ;
      RECT 4.96 5.915 5.12 8.805 ;
      RECT 7.36 5.915 7.52 7.26 ;
      RECT 9.28 6.025 9.44 9.115 ;
      RECT 14.56 6.025 14.72 7.26 ;
      RECT 17.44 6.025 17.6 7.26 ;
      RECT 0.2 6.035 0.41 6.325 ;
      RECT 6.375 6.035 6.585 6.325 ;
      RECT 10.695 6.155 10.905 6.445 ;
      RECT 15.975 6.155 16.185 6.445 ;
      RECT 0.225 6.325 0.385 9.215 ;
      RECT 6.4 6.325 6.56 7.26 ;
      RECT 5.415 6.445 5.625 6.735 ;
      RECT 10.72 6.445 10.88 7.26 ;
      RECT 16 6.445 16.16 8.675 ;
      RECT 8.36 6.575 8.57 6.865 ;
      RECT 9.735 6.575 9.945 6.865 ;
      RECT 5.44 6.735 5.6 7.26 ;
      RECT 1.575 6.855 1.785 7.26 ;
      RECT 7.75 6.855 7.96 7.145 ;
      RECT 8.385 6.865 8.545 9.115 ;
      RECT 9.76 6.865 9.92 7.26 ;
      RECT 0.57 7.26 0.87 7.56 ;
      RECT 1.53 7.26 1.83 7.56 ;
      RECT 3.45 7.26 3.75 7.56 ;
      RECT 4.41 7.26 4.71 7.56 ;
      RECT 5.37 7.26 5.67 7.56 ;
      RECT 6.33 7.26 6.63 7.56 ;
      RECT 7.29 7.26 7.59 7.56 ;
      RECT 8.73 7.26 9.03 7.56 ;
      RECT 9.69 7.26 9.99 7.56 ;
      RECT 10.65 7.26 10.95 7.56 ;
      RECT 14.49 7.26 14.79 7.56 ;
      RECT 16.41 7.26 16.71 7.56 ;
      RECT 17.37 7.26 17.67 7.56 ;
      RECT 3.495 7.835 3.705 7.98 ;
      RECT 4.455 7.835 4.665 7.98 ;
      RECT 0.57 7.98 0.87 8.28 ;
      RECT 1.53 7.98 1.83 8.28 ;
      RECT 2.49 7.98 2.79 8.28 ;
      RECT 3.45 7.98 3.75 8.28 ;
      RECT 4.41 7.98 4.71 8.28 ;
      RECT 5.37 7.98 5.67 8.28 ;
      RECT 6.33 7.98 6.63 8.28 ;
      RECT 7.29 7.98 7.59 8.28 ;
      RECT 8.73 7.98 9.03 8.28 ;
      RECT 9.69 7.98 9.99 8.28 ;
      RECT 11.61 7.98 11.91 8.28 ;
      RECT 12.57 7.98 12.87 8.28 ;
      RECT 15.45 7.98 15.75 8.28 ;
      RECT 16.41 7.98 16.71 8.28 ;
      RECT 0.64 8.28 0.8 8.805 ;
      RECT 1.6 8.28 1.76 9.215 ;
      RECT 2.535 8.28 2.745 8.685 ;
      RECT 5.415 8.28 5.625 8.685 ;
      RECT 6.4 8.28 6.56 8.805 ;
      RECT 7.36 8.28 7.52 9.215 ;
      RECT 8.775 8.28 8.985 8.685 ;
      RECT 9.76 8.28 9.92 9.095 ;
      RECT 15.52 8.28 15.68 9.095 ;
      RECT 16.455 8.28 16.665 8.685 ;
      RECT 7.775 8.415 7.935 8.805 ;
      RECT 3.975 8.675 4.185 8.965 ;
      RECT 0.615 8.805 0.825 9.095 ;
      RECT 4.935 8.805 5.145 9.095 ;
      RECT 6.375 8.805 6.585 9.095 ;
      RECT 7.75 8.805 7.96 9.095 ;
      RECT 4 8.965 4.16 9.115 ;
      RECT 4.96 9.095 5.12 9.115 ;
      RECT 7.775 9.095 7.935 9.115 ;
      RECT 9.735 9.095 9.945 9.385 ;
      RECT 15.495 9.095 15.705 9.385 ;
      RECT 0.2 9.215 0.41 9.505 ;
      RECT 1.575 9.215 1.785 9.505 ;
      RECT 3.015 9.215 3.225 9.505 ;
      RECT 7.335 9.215 7.545 9.505 ;
    LAYER Metal2 ;
      RECT 1.58 0.575 1.78 3.225 ;
      RECT 0.105 0.62 0.825 0.82 ;
      RECT 1.32 0.62 1.58 0.82 ;
      RECT 1.78 0.62 2.04 0.82 ;
      RECT 2.76 0.62 3.48 0.82 ;
      RECT 7.08 0.62 7.8 0.82 ;
      RECT 8.32 0.74 18.625 0.94 ;
      RECT 0.36 1.03 1.08 1.23 ;
      RECT 4.68 1.03 5.4 1.23 ;
      RECT 6.335 1.16 8 1.36 ;
      RECT 3.5 1.395 3.7 2.815 ;
      RECT 3.24 1.44 3.5 1.64 ;
      RECT 3.7 1.44 3.96 1.64 ;
      RECT 4.2 1.44 4.92 1.64 ;
      RECT 11.135 1.58 16.705 1.78 ;
      RECT 4.46 1.955 4.66 3.39 ;
      RECT 2.28 2 3 2.2 ;
      RECT 5.16 2 5.88 2.2 ;
      RECT 8.735 2 17.665 2.2 ;
      RECT 9.695 2.42 12.865 2.62 ;
      RECT 18.375 2.525 19.095 2.815 ;
      RECT 2.28 2.57 3 2.77 ;
      RECT 5.16 2.57 5.88 2.77 ;
      RECT 14.28 2.57 15 2.77 ;
      RECT 15.24 2.57 15.96 2.77 ;
      RECT 0.105 2.98 0.825 3.18 ;
      RECT 6.12 2.98 6.84 3.18 ;
      RECT 8.735 3.26 18.625 3.46 ;
      RECT 3.24 3.39 3.96 3.59 ;
      RECT 4.2 3.39 4.92 3.59 ;
      RECT 4.46 3.59 4.66 3.635 ;
      RECT 13.535 3.68 18.145 3.88 ;
      RECT 1.32 3.8 2.04 4 ;
      RECT 7.335 3.8 8.055 4 ;
      RECT 8.32 4.1 17.665 4.3 ;
      RECT 0.36 4.21 1.08 4.41 ;
      RECT 2.76 4.21 3.48 4.41 ;
      RECT 3.72 4.21 4.44 4.41 ;
      RECT 4.68 4.21 5.4 4.41 ;
      RECT 7.08 4.21 7.8 4.41 ;
      RECT 0.36 5.67 1.08 5.87 ;
      RECT 2.76 5.67 3.48 5.87 ;
      RECT 3.72 5.67 4.44 5.87 ;
      RECT 4.68 5.67 5.4 5.87 ;
      RECT 7.08 5.67 7.8 5.87 ;
      RECT 9.215 5.78 13.825 5.98 ;
      RECT 14.495 5.78 17.665 5.98 ;
      RECT 0.105 6.08 0.825 6.28 ;
      RECT 6.12 6.08 6.84 6.28 ;
      RECT 10.655 6.2 16.225 6.4 ;
      RECT 5.42 6.445 5.62 8.125 ;
      RECT 2.28 6.49 3 6.69 ;
      RECT 5.16 6.49 5.42 6.69 ;
      RECT 5.62 6.49 5.88 6.69 ;
      RECT 9.74 6.575 9.94 8.685 ;
      RECT 8.265 6.62 8.985 6.82 ;
      RECT 9.48 6.62 9.74 6.82 ;
      RECT 9.94 6.62 10.2 6.82 ;
      RECT 15.24 6.62 15.96 6.82 ;
      RECT 6.38 6.855 6.58 8.85 ;
      RECT 1.32 6.9 2.04 7.1 ;
      RECT 7.335 6.9 8.055 7.1 ;
      RECT 2.54 7.265 2.74 8.44 ;
      RECT 15.5 7.265 15.7 9.14 ;
      RECT 3.24 7.31 3.96 7.51 ;
      RECT 4.2 7.31 4.92 7.51 ;
      RECT 8.52 7.31 9.24 7.51 ;
      RECT 16.2 7.31 16.92 7.51 ;
      RECT 3.24 7.88 3.96 8.08 ;
      RECT 4.2 7.88 4.92 8.08 ;
      RECT 11.4 8.03 12.12 8.23 ;
      RECT 12.36 8.03 13.08 8.23 ;
      RECT 2.28 8.44 3 8.64 ;
      RECT 5.16 8.44 5.88 8.64 ;
      RECT 8.52 8.44 9.24 8.64 ;
      RECT 16.2 8.44 16.92 8.64 ;
      RECT 2.54 8.64 2.74 8.685 ;
      RECT 3.72 8.72 4.44 8.92 ;
      RECT 0.36 8.85 1.08 9.05 ;
      RECT 4.68 8.85 5.4 9.05 ;
      RECT 6.12 8.85 6.84 9.05 ;
      RECT 7.335 8.85 8.055 9.05 ;
      RECT 6.38 9.05 6.58 9.095 ;
      RECT 9.48 9.14 10.2 9.34 ;
      RECT 15.24 9.14 15.96 9.34 ;
      RECT 0.105 9.26 0.825 9.46 ;
      RECT 1.32 9.26 2.04 9.46 ;
      RECT 2.76 9.26 3.48 9.46 ;
      RECT 7.08 9.26 7.8 9.46 ;
      RECT 15.5 9.34 15.7 9.385 ;
    LAYER Metal3 ;
      RECT 0.16 0.62 1.825 0.82 ;
      RECT 2.975 0.62 7.585 0.82 ;
      RECT 8.265 0.74 8.985 0.94 ;
      RECT 0.575 1.03 5.185 1.23 ;
      RECT 3.455 1.44 4.705 1.64 ;
      RECT 2.495 2 5.665 2.2 ;
      RECT 11.4 2 12.12 2.2 ;
      RECT 9.48 2.42 10.2 2.62 ;
      RECT 18.375 2.525 19.095 2.815 ;
      RECT 2.495 2.57 5.665 2.77 ;
      RECT 14.28 2.57 15 2.77 ;
      RECT 15.24 2.57 15.96 2.77 ;
      RECT 0.16 2.98 6.625 3.18 ;
      RECT 3.455 3.39 4.705 3.59 ;
      RECT 17.64 3.68 18.36 3.88 ;
      RECT 1.535 3.8 8 4 ;
      RECT 0.575 4.21 3.265 4.41 ;
      RECT 3.72 4.21 4.44 4.41 ;
      RECT 4.895 4.21 7.585 4.41 ;
      RECT 0.575 5.67 3.265 5.87 ;
      RECT 3.72 5.67 4.44 5.87 ;
      RECT 4.895 5.67 7.585 5.87 ;
      RECT 17.16 5.78 17.88 5.98 ;
      RECT 0.16 6.08 6.625 6.28 ;
      RECT 2.495 6.49 5.665 6.69 ;
      RECT 8.265 6.62 8.985 6.82 ;
      RECT 9.695 6.62 15.745 6.82 ;
      RECT 1.535 6.9 8 7.1 ;
      RECT 2.495 7.31 4.705 7.51 ;
      RECT 8.735 7.31 16.705 7.51 ;
      RECT 3.455 7.88 5.665 8.08 ;
      RECT 11.4 8.03 12.12 8.23 ;
      RECT 12.36 8.03 13.08 8.23 ;
      RECT 2.495 8.44 5.665 8.64 ;
      RECT 8.735 8.44 16.705 8.64 ;
      RECT 0.575 8.85 5.185 9.05 ;
      RECT 6.335 8.85 8 9.05 ;
      RECT 9.695 9.14 15.745 9.34 ;
      RECT 0.16 9.26 1.825 9.46 ;
      RECT 2.975 9.26 7.585 9.46 ;
    LAYER Metal4 ;
      RECT 0.205 0.37 0.405 1.095 ;
      RECT 3.02 0.575 3.22 1.885 ;
      RECT 15.5 0.595 15.7 2.815 ;
      RECT 8.365 0.695 8.565 4.185 ;
      RECT 4.94 0.985 5.14 6.285 ;
      RECT 3.5 1.395 3.7 4.185 ;
      RECT 9.74 1.595 9.94 2.665 ;
      RECT 2.54 1.955 2.74 7.635 ;
      RECT 11.66 1.955 11.86 7.635 ;
      RECT 14.54 2.345 14.74 3.07 ;
      RECT 18.86 2.525 19.06 3.435 ;
      RECT 7.755 2.595 7.955 4.045 ;
      RECT 3.98 3.145 4.18 4.455 ;
      RECT 17.9 3.635 18.1 4.985 ;
      RECT 5.42 3.895 5.62 8.685 ;
      RECT 15.5 3.895 15.7 9.385 ;
      RECT 3.98 4.695 4.18 5.915 ;
      RECT 17.42 5.735 17.62 6.935 ;
      RECT 8.365 5.995 8.565 6.865 ;
      RECT 4.94 6.645 5.14 9.095 ;
      RECT 4.46 7.345 4.66 8.125 ;
      RECT 16.46 7.345 16.66 8.685 ;
      RECT 12.62 7.775 12.82 8.5 ;
      RECT 11.66 7.985 11.86 9.035 ;
      RECT 0.205 7.995 0.405 9.505 ;
      RECT 7.755 8.56 7.955 9.285 ;
    LAYER Metal5 ;
      RECT 0.205 0.595 0.405 0.64 ;
      RECT 15.5 0.595 15.7 0.885 ;
      RECT 0.16 0.64 15.5 0.84 ;
      RECT 15.7 0.64 15.745 0.84 ;
      RECT 0.205 0.84 0.405 0.885 ;
      RECT 3.02 1.595 3.22 1.64 ;
      RECT 9.74 1.595 9.94 1.885 ;
      RECT 2.975 1.64 9.74 1.84 ;
      RECT 9.94 1.64 9.985 1.84 ;
      RECT 3.02 1.84 3.22 1.885 ;
      RECT 7.755 2.595 7.955 2.64 ;
      RECT 14.54 2.595 14.74 2.885 ;
      RECT 7.71 2.64 14.54 2.84 ;
      RECT 14.74 2.64 14.785 2.84 ;
      RECT 7.755 2.84 7.955 2.885 ;
      RECT 3.98 3.145 4.18 3.19 ;
      RECT 18.86 3.145 19.06 3.435 ;
      RECT 3.935 3.19 18.86 3.39 ;
      RECT 19.06 3.19 19.095 3.39 ;
      RECT 3.98 3.39 4.18 3.435 ;
      RECT 3.5 3.895 3.7 3.94 ;
      RECT 5.42 3.895 5.62 3.94 ;
      RECT 8.365 3.895 8.565 3.94 ;
      RECT 15.5 3.895 15.7 4.185 ;
      RECT 3.455 3.94 15.5 4.14 ;
      RECT 15.7 3.94 15.745 4.14 ;
      RECT 3.5 4.14 3.7 4.185 ;
      RECT 5.42 4.14 5.62 4.185 ;
      RECT 8.365 4.14 8.565 4.185 ;
      RECT 3.98 4.695 4.18 4.74 ;
      RECT 17.9 4.695 18.1 4.985 ;
      RECT 3.935 4.74 17.9 4.94 ;
      RECT 18.1 4.74 18.145 4.94 ;
      RECT 3.98 4.94 4.18 4.985 ;
      RECT 4.94 5.995 5.14 6.04 ;
      RECT 8.365 5.995 8.565 6.285 ;
      RECT 4.895 6.04 8.365 6.24 ;
      RECT 8.565 6.04 8.61 6.24 ;
      RECT 4.94 6.24 5.14 6.285 ;
      RECT 4.94 6.645 5.14 6.69 ;
      RECT 17.42 6.645 17.62 6.935 ;
      RECT 4.895 6.69 17.42 6.89 ;
      RECT 17.62 6.69 17.665 6.89 ;
      RECT 4.94 6.89 5.14 6.935 ;
      RECT 2.54 7.345 2.74 7.39 ;
      RECT 4.46 7.345 4.66 7.39 ;
      RECT 11.66 7.345 11.86 7.39 ;
      RECT 16.46 7.345 16.66 7.635 ;
      RECT 2.495 7.39 16.46 7.59 ;
      RECT 16.66 7.39 16.705 7.59 ;
      RECT 2.54 7.59 2.74 7.635 ;
      RECT 4.46 7.59 4.66 7.635 ;
      RECT 11.66 7.59 11.86 7.635 ;
      RECT 0.205 7.995 0.405 8.04 ;
      RECT 12.62 7.995 12.82 8.285 ;
      RECT 0.16 8.04 12.62 8.24 ;
      RECT 12.82 8.04 12.865 8.24 ;
      RECT 0.205 8.24 0.405 8.285 ;
      RECT 7.755 8.745 7.955 8.79 ;
      RECT 11.66 8.745 11.86 9.035 ;
      RECT 7.71 8.79 11.66 8.99 ;
      RECT 11.86 8.79 11.905 8.99 ;
      RECT 7.755 8.99 7.955 9.035 ;
  END
END tuf_dfhr_1

MACRO tuf_spare_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tuf_spare_1 0 0 ;
  SIZE 16.32 BY 10.08 ;
  SYMMETRY X Y ;
  SITE TufradHvSite ;
  PIN INV_Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 0.46 7.935 4.58 ;
        RECT 7.935 1.845 8.065 2.055 ;
    END
  END INV_Y
  PIN NAND_Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 0.525 3.135 2.775 ;
        RECT 3.135 2.565 4.415 2.775 ;
        RECT 4.415 2.565 4.575 4.395 ;
        RECT 2.975 2.775 3.135 4.395 ;
    END
  END NAND_Y
  PIN NOR_Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.585 0.965 3.745 1.845 ;
        RECT 5.855 0.965 6.015 2.055 ;
        RECT 3.585 1.845 5.855 2.055 ;
        RECT 5.025 2.055 5.185 4.58 ;
    END
  END NOR_Y
  PIN LAT_Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 6.575 5.625 6.865 ;
        RECT 5.44 6.865 5.6 7.26 ;
        RECT 5.37 7.26 5.67 7.56 ;
    END
  END LAT_Q
  PIN TL
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.53 2.52 1.83 2.82 ;
        RECT 10.65 2.52 10.95 2.82 ;
        RECT 1.6 2.82 1.76 3.635 ;
        RECT 10.72 2.82 10.88 4.055 ;
        RECT 1.575 3.635 1.785 3.925 ;
        RECT 10.695 4.055 10.905 4.345 ;
        RECT 10.17 7.98 10.47 8.28 ;
        RECT 10.24 8.28 10.4 9.095 ;
        RECT 10.215 9.095 10.425 9.385 ;
    END
  END TL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.08 2.955 2.24 4.8 ;
        RECT 3.585 2.955 3.745 4.8 ;
        RECT 6.88 2.955 7.04 4.8 ;
        RECT 9.28 2.955 9.44 4.8 ;
        RECT 15.04 2.955 15.2 4.8 ;
        RECT 0 4.8 16.32 5.28 ;
        RECT 4.96 5.28 5.12 7.125 ;
        RECT 9.76 5.28 9.92 7.125 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.24 16.32 0.24 ;
        RECT 1.12 0.24 1.28 1.665 ;
        RECT 4.415 0.24 4.575 1.665 ;
        RECT 5.025 0.24 5.185 1.665 ;
        RECT 6.945 0.24 7.105 1.665 ;
        RECT 9.28 0.24 9.44 1.665 ;
        RECT 15.04 0.24 15.2 1.665 ;
        RECT 4.96 8.415 5.12 9.84 ;
        RECT 9.76 8.415 9.92 9.84 ;
        RECT 0 9.84 16.32 10.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.36 0.695 8.57 0.985 ;
      RECT 9.735 0.695 9.945 0.985 ;
      RECT 11.655 0.695 11.865 0.985 ;
      RECT 12.135 0.695 12.345 0.985 ;
      RECT 12.615 0.695 12.825 0.985 ;
      RECT 0.225 0.965 0.385 3.635 ;
      RECT 11.2 0.965 11.36 1.535 ;
      RECT 13.12 0.965 13.28 1.115 ;
      RECT 15.935 0.965 16.095 1.115 ;
      RECT 8.385 0.985 8.545 3.215 ;
      RECT 9.76 0.985 9.92 1.8 ;
      RECT 11.68 0.985 11.84 1.8 ;
      RECT 12.16 0.985 12.32 4.055 ;
      RECT 12.64 0.985 12.8 1.8 ;
      RECT 8.775 1.115 8.985 1.405 ;
      RECT 13.095 1.115 13.305 1.405 ;
      RECT 14.535 1.115 14.745 1.405 ;
      RECT 15.91 1.115 16.12 1.405 ;
      RECT 8.8 1.405 8.96 1.8 ;
      RECT 13.12 1.405 13.28 2.795 ;
      RECT 14.56 1.405 14.72 1.8 ;
      RECT 15.935 1.405 16.095 3.635 ;
      RECT 11.175 1.535 11.385 1.825 ;
      RECT 15.495 1.535 15.705 1.8 ;
      RECT 0.57 1.8 0.87 2.055 ;
      RECT 8.73 1.8 9.03 2.1 ;
      RECT 9.69 1.8 9.99 2.1 ;
      RECT 10.65 1.8 10.95 2.1 ;
      RECT 11.61 1.8 11.91 2.1 ;
      RECT 12.57 1.8 12.87 2.1 ;
      RECT 13.53 1.8 13.83 2.1 ;
      RECT 14.49 1.8 14.79 2.1 ;
      RECT 15.45 1.8 15.75 2.1 ;
      RECT 11.2 1.825 11.36 2.795 ;
      RECT 0.87 1.845 1.345 2.055 ;
      RECT 0.57 2.055 0.87 2.1 ;
      RECT 1.185 2.055 1.345 4.395 ;
      RECT 10.695 2.1 10.905 2.245 ;
      RECT 13.575 2.1 13.785 2.245 ;
      RECT 11.655 2.375 11.865 2.52 ;
      RECT 12.615 2.375 12.825 2.52 ;
      RECT 6.33 2.52 6.63 2.82 ;
      RECT 7.29 2.52 7.59 2.82 ;
      RECT 8.73 2.52 9.03 2.82 ;
      RECT 9.69 2.52 9.99 2.82 ;
      RECT 11.61 2.52 11.91 2.82 ;
      RECT 12.57 2.52 12.87 2.82 ;
      RECT 13.53 2.52 13.83 2.82 ;
      RECT 14.49 2.52 14.79 2.82 ;
      RECT 15.45 2.52 15.75 2.82 ;
      RECT 11.175 2.795 11.385 3.085 ;
      RECT 13.095 2.795 13.305 3.085 ;
      RECT 6.4 2.82 6.56 3.635 ;
      RECT 7.36 2.82 7.52 3.635 ;
      RECT 8.775 2.82 8.985 3.085 ;
      RECT 9.76 2.82 9.92 3.635 ;
      RECT 13.6 2.82 13.76 4.055 ;
      RECT 14.56 2.82 14.72 3.215 ;
      RECT 15.495 2.82 15.705 3.085 ;
      RECT 11.2 3.085 11.36 4.395 ;
      RECT 13.12 3.085 13.28 4.395 ;
      RECT 8.36 3.215 8.57 3.505 ;
      RECT 14.535 3.215 14.745 3.505 ;
      RECT 8.385 3.505 8.545 4.395 ;
      RECT 0.2 3.635 0.41 3.925 ;
      RECT 6.375 3.635 6.585 3.925 ;
      RECT 7.335 3.635 7.545 3.925 ;
      RECT 9.735 3.635 9.945 3.925 ;
      RECT 15.91 3.635 16.12 3.925 ;
      RECT 15.935 3.925 16.095 4.395 ;
      RECT 12.135 4.055 12.345 4.345 ;
      RECT 13.575 4.055 13.785 4.345 ;
      RECT 12.16 4.345 12.32 4.395 ;
      RECT 0.225 5.685 0.385 6.155 ;
      RECT 1.12 5.685 1.28 6.575 ;
      RECT 10.655 5.685 10.815 5.735 ;
      RECT 0.615 5.735 0.825 6.025 ;
      RECT 8.295 5.735 8.505 6.025 ;
      RECT 10.63 5.735 10.84 6.025 ;
      RECT 0.64 6.025 0.8 7.26 ;
      RECT 8.32 6.025 8.48 7.26 ;
      RECT 10.655 6.025 10.815 8.675 ;
      RECT 0.2 6.155 0.41 6.445 ;
      RECT 1.575 6.155 1.785 6.445 ;
      RECT 7.335 6.155 7.545 6.445 ;
      RECT 0.225 6.445 0.385 9.095 ;
      RECT 1.6 6.445 1.76 7.26 ;
      RECT 7.36 6.445 7.52 7.26 ;
      RECT 1.095 6.575 1.305 6.865 ;
      RECT 1.12 6.865 1.28 9.115 ;
      RECT 7.84 6.865 8 6.995 ;
      RECT 2.535 6.995 2.745 7.26 ;
      RECT 7.815 6.995 8.025 7.285 ;
      RECT 0.57 7.26 0.87 7.56 ;
      RECT 1.53 7.26 1.83 7.56 ;
      RECT 2.49 7.26 2.79 7.56 ;
      RECT 7.29 7.26 7.59 7.56 ;
      RECT 8.25 7.26 8.55 7.56 ;
      RECT 7.84 7.285 8 8.675 ;
      RECT 0.57 7.98 0.87 8.28 ;
      RECT 1.53 7.98 1.83 8.28 ;
      RECT 3.45 7.98 3.75 8.28 ;
      RECT 4.41 7.98 4.71 8.28 ;
      RECT 6.33 7.98 6.63 8.28 ;
      RECT 7.29 7.98 7.59 8.28 ;
      RECT 8.25 7.98 8.55 8.28 ;
      RECT 9.21 7.98 9.51 8.28 ;
      RECT 0.64 8.28 0.8 9.095 ;
      RECT 1.6 8.28 1.76 8.675 ;
      RECT 6.375 8.28 6.585 8.545 ;
      RECT 7.36 8.28 7.52 8.675 ;
      RECT 8.32 8.28 8.48 9.095 ;
      RECT 9.255 8.28 9.465 8.545 ;
      RECT 1.575 8.675 1.785 8.965 ;
      RECT 7.335 8.675 7.545 8.965 ;
      RECT 10.63 8.675 10.84 8.965 ;
      RECT 10.655 8.965 10.815 9.115 ;
      RECT 0.2 9.095 0.41 9.385 ;
      RECT 0.615 9.095 0.825 9.385 ;
      RECT 8.295 9.095 8.505 9.385 ;
    LAYER Metal2 ;
      RECT 8.32 0.74 9.985 0.94 ;
      RECT 11.615 0.74 12.865 0.94 ;
      RECT 8.735 1.16 13.345 1.36 ;
      RECT 14.495 1.16 16.16 1.36 ;
      RECT 10.92 1.58 11.64 1.78 ;
      RECT 15.24 1.58 15.96 1.78 ;
      RECT 12.62 1.955 12.82 2.42 ;
      RECT 10.44 2 11.16 2.2 ;
      RECT 13.32 2 14.04 2.2 ;
      RECT 11.4 2.42 12.12 2.62 ;
      RECT 12.36 2.42 13.08 2.62 ;
      RECT 12.62 2.62 12.82 2.665 ;
      RECT 8.735 2.84 11.425 3.04 ;
      RECT 13.055 2.84 15.745 3.04 ;
      RECT 8.32 3.26 14.785 3.46 ;
      RECT 0.16 3.68 7.585 3.88 ;
      RECT 9.695 3.68 16.16 3.88 ;
      RECT 10.655 4.1 13.825 4.3 ;
      RECT 0.575 5.78 10.88 5.98 ;
      RECT 0.16 6.2 7.585 6.4 ;
      RECT 1.055 6.62 5.665 6.82 ;
      RECT 2.495 7.04 8.065 7.24 ;
      RECT 3.24 8.03 3.96 8.23 ;
      RECT 4.2 8.03 4.92 8.23 ;
      RECT 6.335 8.3 9.505 8.5 ;
      RECT 1.535 8.72 10.88 8.92 ;
      RECT 0.16 9.14 10.465 9.34 ;
    LAYER Metal3 ;
      RECT 8.265 0.74 8.985 0.94 ;
      RECT 11.88 0.74 12.6 0.94 ;
      RECT 15.495 1.16 16.215 1.36 ;
      RECT 11.135 1.58 15.745 1.78 ;
      RECT 10.655 2 13.825 2.2 ;
      RECT 11.615 2.42 12.865 2.62 ;
      RECT 0.105 3.68 0.825 3.88 ;
      RECT 3.24 8.03 3.96 8.23 ;
      RECT 4.2 8.03 4.92 8.23 ;
      RECT 9 8.3 9.72 8.5 ;
      RECT 10.215 8.72 10.935 8.92 ;
      RECT 0.105 9.14 0.825 9.34 ;
    LAYER Metal4 ;
      RECT 8.365 0.695 8.565 2.435 ;
      RECT 12.14 0.695 12.34 3.925 ;
      RECT 15.915 1.115 16.115 4.785 ;
      RECT 11.18 1.5 11.38 2.225 ;
      RECT 9.26 1.895 9.46 8.545 ;
      RECT 10.7 1.955 10.9 7.545 ;
      RECT 3.5 2.145 3.7 8.275 ;
      RECT 0.205 3.42 0.405 9.385 ;
      RECT 4.46 4.495 4.66 8.275 ;
      RECT 10.635 7.545 10.9 7.835 ;
      RECT 10.635 7.835 10.835 8.965 ;
    LAYER Metal5 ;
      RECT 9.26 1.895 9.46 1.94 ;
      RECT 11.18 1.895 11.38 2.185 ;
      RECT 9.215 1.94 11.18 2.14 ;
      RECT 11.38 1.94 11.425 2.14 ;
      RECT 9.26 2.14 9.46 2.185 ;
      RECT 3.5 2.145 3.7 2.19 ;
      RECT 8.365 2.145 8.565 2.435 ;
      RECT 3.455 2.19 8.365 2.39 ;
      RECT 8.565 2.19 8.61 2.39 ;
      RECT 3.5 2.39 3.7 2.435 ;
      RECT 0.205 3.635 0.405 3.68 ;
      RECT 12.14 3.635 12.34 3.925 ;
      RECT 0.16 3.68 12.14 3.88 ;
      RECT 12.34 3.68 12.385 3.88 ;
      RECT 0.205 3.88 0.405 3.925 ;
      RECT 4.46 4.495 4.66 4.54 ;
      RECT 15.915 4.495 16.115 4.785 ;
      RECT 4.415 4.54 15.915 4.74 ;
      RECT 16.115 4.54 16.16 4.74 ;
      RECT 4.46 4.74 4.66 4.785 ;
      RECT 10.7 7.545 10.9 7.835 ;
      RECT 10.405 7.59 10.7 7.79 ;
      RECT 10.9 7.59 11.125 7.79 ;
  END
END tuf_spare_1

END LIBRARY
