# Hand-written test input for egret block access: u_flip is placed FN at x = 6.72 um, so its pin A
# lies from x = 7.445 to 7.785 um and its pin Y from 7.055 to 7.315 um, each holding one Via1 on a
# track (7.68 and 7.2 um).
VERSION 5.8 ;
DESIGN access_test ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 3780 ) ;
TRACKS X 0 DO 21 STEP 480 LAYER Metal2 ;
COMPONENTS 1 ;
    - u_flip egret_inv_x1 + PLACED ( 6720 0 ) FN ;
END COMPONENTS
NETS 2 ;
    - a ( u_flip A ) + USE SIGNAL
      + ROUTED Metal2 ( 7680 0 ) ( * 1440 )
      NEW Metal1 ( 7680 1440 ) Via1_XY ;
    - y ( u_flip Y ) + USE SIGNAL
      + ROUTED Metal2 ( 7200 2800 ) ( * 3780 )
      NEW Metal1 ( 7200 2800 ) Via1_YX ;
END NETS
END DESIGN
