# nair voltage reference
