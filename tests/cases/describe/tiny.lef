VERSION 5.8 ;
MACRO tiny_dfr
  CLASS CORE ;
  SIZE 5 BY 2.5 ;
  PIN RESET_B
    USE SIGNAL ;
  END RESET_B
  PIN VDD
    USE POWER ;
  END VDD
  PIN CLK
    USE SIGNAL ;
  END CLK
  PIN D
    USE SIGNAL ;
  END D
  PIN Q
    USE SIGNAL ;
  END Q
  PIN VSS
    USE GROUND ;
  END VSS
END tiny_dfr
MACRO tiny_icg
  CLASS CORE ;
  SIZE 3.2 BY 2.5 ;
  PIN GATE
    USE SIGNAL ;
  END GATE
  PIN CLK
    USE SIGNAL ;
  END CLK
  PIN GCLK
    USE SIGNAL ;
  END GCLK
  PIN VPWR
    USE POWER ;
  END VPWR
  PIN VGND
    USE GROUND ;
  END VGND
END tiny_icg
END LIBRARY
