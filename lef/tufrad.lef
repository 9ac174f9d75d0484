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

END LIBRARY
