* IF LOAD
* Each output drives the next stage's 10 kohm and 0.5 pF.
rloadp if_p 0 10k
cloadp if_p 0 0.5p
rloadn if_n 0 10k
cloadn if_n 0 0.5p
