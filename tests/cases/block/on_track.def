# Hand-written test input for egret block access: every Via1 on an egret signal pin lies on a
# Metal2 track (x = 480 k), including both cuts of a two-cut via on an FS instance.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN access_test ;
UNITS DISTANCE MICRONS 1000 ;
PROPERTYDEFINITIONS
    DESIGN flow STRING ;
END PROPERTYDEFINITIONS
DIEAREA ( 0 0 ) ( 9600 7560 ) ;
ROW ROW_0 CoreSite 0 0 N DO 20 BY 1 STEP 480 0 ;
ROW ROW_1 CoreSite 0 3780 FS DO 20 BY 1 STEP 480 0 ;
TRACKS X 480 DO 19 STEP 480 LAYER Metal1 ;
TRACKS Y 480 DO 15 STEP 480 LAYER Metal1 ;
TRACKS X 0 DO 21 STEP 480 LAYER Metal2 ;
TRACKS Y 0 DO 16 STEP 480 LAYER Metal2 ;
GCELLGRID X 0 DO 2 STEP 4800 ;
VIAS 1 ;
    - Via1_pair + RECT Metal1 ( -105 -145 ) ( 105 555 ) + RECT Via1 ( -95 -95 ) ( 95 95 ) + RECT Via1 ( -95 315 ) ( 95 505 ) + RECT Metal2 ( -100 -155 ) ( 100 565 ) ;
END VIAS
COMPONENTS 4 ;
    - u_near egret_inv_x1 + PLACED ( 1920 0 ) N ;
    - u_far egret_inv_x1 + SOURCE DIST + FIXED ( 3840 3780 ) FS ;
    - u_stub egret_bias_stub + PLACED ( 6720 0 ) N ;
    - FILLER_0_0 sg13g2_fill_1 + SOURCE DIST + PLACED ( 0 0 ) N ;
END COMPONENTS
PINS 3 ;
    - req + NET req + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 2400 100 ) N ;
    - out + NET out + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 4800 7460 ) S ;
    - bias + NET bias + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + PLACED ( 7200 100 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 3780 ) ( 9600 3780 ) ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal1 440 + SHAPE FOLLOWPIN ( 0 0 ) ( 9600 0 ) ;
END SPECIALNETS
NETS 4 ;
    - req ( PIN req ) ( u_near A ) + USE SIGNAL
      + ROUTED Metal2 ( 2400 100 ) ( * 1440 )
      NEW Metal1 ( 2400 1440 ) Via1_XY
      NEW Metal2 ( 2400 1440 ) RECT ( -100 0 100 155 ) ;
    - mid ( u_near Y ) ( u_far A ) + USE SIGNAL
      + ROUTED Metal2 ( 2880 2800 ) ( * 4320 )
      NEW Metal3 ( 2880 4320 ) ( 4320 * )
      NEW Metal2 ( 4320 4320 ) ( * 6120 )
      NEW Metal2 ( 2880 4320 ) Via2_YX
      NEW Metal2 ( 4320 4320 ) Via2_YX
      NEW Metal1 ( 2880 2800 ) Via1_YX
      NEW Metal1 ( 4320 6120 ) Via1_XY ;
    - out ( u_far Y ) ( PIN out ) + USE SIGNAL
      + ROUTED Metal1 ( 4800 5000 ) Via1_pair
      NEW Metal2 ( 4800 5000 ) ( * 7460 ) ;
    - bias ( PIN bias ) ( u_stub VBIAS ) + USE SIGNAL
      + ROUTED Metal2 ( 7200 100 ) ( * 1000 ) ;
END NETS
END DESIGN
