# Hand-written test input for egret block access: pin A of u_left has its Via1 at x = 2.395 um and
# pin A of u_right at x = 5.285 um, 5 nm either side of the Metal2 tracks at 2.4 and 5.28 um.
VERSION 5.8 ;
DESIGN access_test ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 3780 ) ;
TRACKS X 0 DO 21 STEP 480 LAYER Metal2 ;
COMPONENTS 2 ;
    - u_left egret_inv_x1 + PLACED ( 1920 0 ) N ;
    - u_right egret_inv_x1 + PLACED ( 4800 0 ) N ;
END COMPONENTS
NETS 3 ;
    - a ( u_left A ) + USE SIGNAL
      + ROUTED Metal2 ( 2395 0 ) ( * 1440 )
      NEW Metal1 ( 2395 1440 ) Via1_XY ;
    - b ( u_left Y ) ( u_right A ) + USE SIGNAL
      + ROUTED Metal2 ( 2880 2800 ) ( * 3300 )
      NEW Metal3 ( 2880 3300 ) ( 5285 * )
      NEW Metal2 ( 5285 3300 ) ( * 1440 )
      NEW Metal2 ( 2880 3300 ) Via2_YX
      NEW Metal2 ( 5285 3300 ) Via2_YX
      NEW Metal1 ( 2880 2800 ) Via1_YX
      NEW Metal1 ( 5285 1440 ) Via1_XY ;
    - c ( u_right Y ) + USE SIGNAL
      + ROUTED Metal1 ( 5760 2800 ) Via1_YX
      NEW Metal2 ( 5760 2800 ) ( * 3780 ) ;
END NETS
END DESIGN
