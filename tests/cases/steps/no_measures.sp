* a deck without measures
va a 0 pulse(0 {vdd} 0.1n 0.161n 0.161n 10n 40.844n)
xcode0 x0 a vss vss vdd vss upd_pdly4_1
c0 x0 0 0.0234p
.tran 5p 20.522n
.end
