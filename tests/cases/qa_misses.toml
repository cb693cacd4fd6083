# QA cases that came out wrong and stay in, each as a [[miss]] with its case ("RULE/NAME") and reason
