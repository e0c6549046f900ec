# Trim decoder through the stock ORFS flow, as the flow bench of the sign-off

.PHONY: flow

flow:
	signoff sim $(CONFIG) flow --corner tt_1v80_27
