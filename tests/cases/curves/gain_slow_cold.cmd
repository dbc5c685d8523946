signoff sim x
abc1234
