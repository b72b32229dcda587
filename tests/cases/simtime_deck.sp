* deck
tran 20n 8u uic
