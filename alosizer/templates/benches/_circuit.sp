* supply, reference current, references, static clock
vdd vdd 0 dc {vdd} ac 0
iref vdd ibias dc {{ ibias }}
vcmref vcm 0 dc {{ vcm }}
vclk clk 0 dc 0

* thermopile: emf split around vicm, 84 kOhm in each leg
vicm cm 0 dc {{ vicm }} ac 0
ep tp cm emf 0 0.5
en cm tn emf 0 0.5
rtp tp inp 84k noisy=0
rtn tn inn 84k noisy=0

* servo: inverted output difference through a low pass, added to the emf at node hold
esense sense 0 outn outp {{ servo_gain }}
rservo sense hold {{ servo_resistance }} noisy=0
cservo hold 0 {{ servo_capacitance }}

xdut vdd 0 inp inn outp outn clk ibias vcm {{ cell }}
{% for line in extra %}
{{ line }}
{% endfor %}
