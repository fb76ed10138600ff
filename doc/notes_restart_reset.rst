Restart after done
==================

Failure
-------

With rst_n as the search's only reset, its asynchronous reset raised every
en and sel pin at once, at power-up and after done alike. After done the two
replicas that were off joined vref with their out nodes near 0 V, and the
precharge, enabled by the AND of the sel pins, then pulled vref to its own
level. In a held-pin transient of ref_core at ss, 1.0 V, 0 C VREF fell to
37 mV and was back only 0.5 ms later (earlier precharge cell, schematic,
seed 1).

Keeping the latched replica alone on vref through a restart needs a state
that rst_n does not clear, and rst_n cannot also set that state at power-up.
A flop that rst_n leaves alone powers up unknown. Icarus reports it as an
unknown output, and in silicon a random start would skip the precharge in
some power-ups.

A first version of the new sequence still turned every replica on at the
restart, as at power-up. The two cold replicas then drew their charge from
vddf, which dipped by 156 mV, and VREF fell by 1.57 mV (2.2%) at ss, 1.0 V,
0 C with the code unchanged (scratch transient of ref_core from its done
state, schematic, pins through buf_1 drivers).

Fix
---

The search has a second asynchronous input, por_n, from the host's power-on
reset. rst_n alone clears done, the state machine, the counter and the
synchronisers, which restarts the rings and the search. The enables, the
selects, pre_en, the code and a latched flag leave only por_n's reset.

================================  ==========  ==============  ======  ==============
Reset                             en          sel             pre_en  code
================================  ==========  ==============  ======  ==============
por_n low                         all on      all on          on      1 (tt-sized)
rst_n low before any done         all on      all on          on      1 (tt-sized)
rst_n low after done              latched     latched         off     latched
================================  ==========  ==============  ======  ==============

In a search after done the enables and selects stay at the latched code. At
the first edge of SELECT the replica of the new count is enabled and switched
in beside the latched one, and at the last edge, with done, the latched one
is switched out and disabled. With the same code no pin moves. A search from
power-up merges every replica until the first edge of SELECT, selects the new
replica alone there, and keeps the precharge on until done (see the note on
the start-up precharge). The code changes only at the last edge of SELECT, so
a reset inside SELECT leaves the code of the last completed search. An rst_n
pulse inside SELECT of a search from power-up leaves that edge's selects, with
the precharge on, until the first slow edge of the next search merges them
again.

In the startup bench the host's power-on reset drives both inputs. The
restart bench and the d_cosim check release por_n once and pulse rst_n. A
host with one reset line can tie por_n to rst_n, and every reset is then a
search from power-up.

Results
-------

The self-checking bench checks the enables, selects and pre_en of both kinds
of search at every sampled point, counts the moves of the selects in each
search after done (none with the same code, two with another), and aborts
both kinds at every slow edge. It gives no failure and no unknown output in
Verilator and in Icarus (``make -f rtl/cosim.mk logic_bench`` and
``signoff sim signoff/cumcornerref.toml logic``). The d_cosim check
(tests/test_cosim.py) restarts from a count of 40 to one of 320, codes 0 and
2 under the present thresholds. It sees pre_en high only in the first search,
still high in its last slow cycle with the chosen replica alone selected, and
falling with done, and the first code's replica alone on vref during the
second search.

The restart bench pulses rst_n at 4 ms, once VREF has settled, and measures
VREF's largest excursion from its value just before the pulse until 20 us
after the second done. At tt, 1.2 V, 27 C (``signoff sim
signoff/cumcornerref.toml restart -j 1 --corner tt --samples 0 --at
temp=27``, schematic, commit 4480a4a) both searches pick code 1, the second
is done 0.58 ms after the pulse, and the excursion is 0.021 mV (0.023% of
VREF). An earlier run with the previous rings gave 0.0084 mV. With those
rings the same run at ss, 1.0 V, 0 C (``--corner ss --at temp=0``) picked
code 0 twice and gave 0.58 mV (0.72%), but there VREF was still settling
towards the ss-sized replica at 4 ms (79.93 mV against 88.65 mV), and the
figure is that approach, about 1.8 mV/ms, over the 0.32 ms of the second
search. In the scratch transient above, a restart with the code kept moves
no pin and VREF does not move. A restart that moves the code from 2 to 0 at ss, 1.0 V,
0 C enables the new replica and closes its switch on the same slow edge, with
its nodes near 0 V and no precharge, and
VREF falls by 21.4 mV and 2 ms later still lies 23 mV below the new
replica's 88.65 mV. A code change after
done is therefore a settling of its own, as a search from power-up without
the precharge would be.
