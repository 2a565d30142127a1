* Data net capacitors with one unreadable value
.subckt khavo_array SWP1 SWN1 VSS
C0 SWP1 VSS 10.0f
C1 SWN1 VSS ten
.ends
