*==============================================================================
* khavo_data.spice  Data and reset through the decoder logic
*==============================================================================

RD5  DS5  D5    50
RD4  DS4  D4    50
RD3  DS3  D3    50
RD2  DS2  D2    50
RD1  DS1  D1    50
RD0  DS0  D0    50
RRST RSTS RST_N 50

XLOGIC CKL RST_N D5 D4 D3 D2 D1 D0 T7 T6 T5 T4 T3 T2 T1 B2 B1 B0 khavo_logic
