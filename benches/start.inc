* Start from the schematic's operating point or transient state
* skimdacsizer.start gives these after the deck. start_form=1 runs only what the start needs: the operating points,
* each appended to start_ops.txt, and the transients up to the instant where the measured part begins, each written to
* a raw file that start_ops.txt names. A start file sets start_given=1, and start_state and start_tran_state to the
* numbers of its stored operating point and transient state that match the present parameters, or to 0 where none
* does, and then the bench gives no figure.
.param start_form=0
.param start_given=0
.param start_state=0
.param start_tran_state=0
.csparam start_form_now={start_form}
.csparam start_given_now={start_given}
.csparam start_state_now={start_state}
.csparam start_tran_state_now={start_tran_state}
