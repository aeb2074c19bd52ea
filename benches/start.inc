* Start from the schematic's operating point
* skimdacsizer.start gives these after the deck. start_form=1 runs only the operating points and appends each to
* start_ops.txt. A start file sets start_given=1 and start_state to the number of its stored state that matches the
* present parameters, or to 0 where none does, and then the bench gives no figure.
.param start_form=0
.param start_given=0
.param start_state=0
.csparam start_form_now={start_form}
.csparam start_given_now={start_given}
.csparam start_state_now={start_state}
