zephrc noise immunity {{cell}} {{arc}} quiet {{quiet}}
* One receiver copy per point, each with its own triangle glitch on the input's quiet rail and
* its own output load. The side pins are shared. A copy flips when its output's extreme over the
* run crosses VDD/2.
* The run starts from its DC operating point. Where ngspice finds none (BUFx4f_R driven low at
* ff_0c), the run is made again from rest: the supply ramps up and the copies settle before the
* glitches start (uic).
* VDD {{vdd}} V, {{count}} copies
.include {{models}}
.include {{netlist}}
.temp {{temperature}}
* KLU in place of ngspice's default sparse solver: the default spent 68 of 95 s reordering the
* matrix of 128 AOI21xp5_R copies, and KLU took 18.5 s with every measure within 1 nV.
.options itl1=500 itl2=200 itl4=50 klu

vvdd vdd 0 {{supply}}
vvss vss 0 0
{{side_sources}}
{{copies}}
* The run goes on past the last measure, because ngspice can abort at its stop time.
.tran 0.1p {{stop}}p 0 {{ceiling}}p{{uic}}
{{measures}}
.end
