.option seed=1
